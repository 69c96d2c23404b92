* vco: V-to-I, four-stage latched pseudo-differential ring, 15 graded band units, level restorer

.subckt vco_stage ina inb outa outb topa bota topb botb vring vss
* NMOS at twice the minimum length for flicker noise, lvt to keep the ring supply low at 1.71 V
* PMOS at minimum length, since 0.3 um left band 0 under 700 MHz at ss and 125 C
xmna outa ina bota vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa outa ina topa vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnb outb inb botb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb outb inb topb vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch as strong as the main pair, so the common-mode loop gain stays under 1
xmla outa outb bota vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmka outa outb topa vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlb outb outa botb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb outb outa topb vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_outa outa vss 3f
cw_outb outb vss 3f
.ends vco_stage

.subckt vco_unit a b on vss w=2 l=2 ws=0.42
* one MIM a side, switched to vss
xca a bottoma sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xcb b bottomb sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xsa bottoma on vss vss sky130_fd_pr__nfet_01v8 w={ws} l=0.15 ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58}
xsb bottomb on vss vss sky130_fd_pr__nfet_01v8 w={ws} l=0.15 ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58}
cw_bottoma bottoma vss 1f
cw_bottomb bottomb vss 1f
.ends vco_unit

.subckt vco_pd_retime request clock hold vdd vss
* A request is passed on from the second rising clock edge after it, so the ring is forced while stage 1 sits
* low and a late first flop has a whole period to settle. A request that falls clears both flops at once.
xfirst clock vdd request vss vss vdd vdd first sky130_fd_sc_hd__dfrtp_1
xsecond clock first request vss vss vdd vdd second sky130_fd_sc_hd__dfrtp_1
cw_first first vss 1f
cw_second second vss 1f

* delayed hold for a ring that is not running, as in the output buffer's delayed reset
* The AND with the request keeps the release immediate.
xrdelay request request_slow vss sky130_fd_pr__res_high_po w=0.35 l=70
xcdelay request_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold request request_slow second vss vss vdd vdd hold sky130_fd_sc_hd__a21o_2
cw_request_slow request_slow vss 2f
cw_hold hold vss 5f
.ends vco_pd_retime

.subckt vco vctrl band3 band2 band1 band0 pd_request ibn out outb vdd vss
* band decoder, unit k on for codes k and above
xdany band1 band0 vss vss vdd vdd any10 sky130_fd_sc_hd__or2_1
xdall band1 band0 vss vss vdd vdd all10 sky130_fd_sc_hd__and2_1
xd1 band3 band2 any10 vss vss vdd vdd on1 sky130_fd_sc_hd__or3_1
xd2 band3 band2 band1 vss vss vdd vdd on2 sky130_fd_sc_hd__or3_1
xd3 band3 band2 all10 vss vss vdd vdd on3 sky130_fd_sc_hd__or3_1
xd4 band3 band2 vss vss vdd vdd on4 sky130_fd_sc_hd__or2_1
xd5 band2 any10 band3 vss vss vdd vdd on5 sky130_fd_sc_hd__a21o_1
xd6 band2 band1 band3 vss vss vdd vdd on6 sky130_fd_sc_hd__a21o_1
xd7 band2 all10 band3 vss vss vdd vdd on7 sky130_fd_sc_hd__a21o_1
xd8 band3 vss vss vdd vdd on8 sky130_fd_sc_hd__buf_1
xd9 band2 any10 band3 vss vss vdd vdd on9 sky130_fd_sc_hd__o21a_1
xd10 band2 band1 band3 vss vss vdd vdd on10 sky130_fd_sc_hd__o21a_1
xd11 band2 all10 band3 vss vss vdd vdd on11 sky130_fd_sc_hd__o21a_1
xd12 band3 band2 vss vss vdd vdd on12 sky130_fd_sc_hd__and2_1
xd13 band3 band2 any10 vss vss vdd vdd on13 sky130_fd_sc_hd__and3_1
xd14 band3 band2 band1 vss vss vdd vdd on14 sky130_fd_sc_hd__and3_1
xd15 band3 band2 all10 vss vss vdd vdd on15 sky130_fd_sc_hd__and3_1
cw_any10 any10 vss 2f
cw_all10 all10 vss 2f
cw_on1 on1 vss 2f
cw_on2 on2 vss 2f
cw_on3 on3 vss 2f
cw_on4 on4 vss 2f
cw_on5 on5 vss 2f
cw_on6 on6 vss 2f
cw_on7 on7 vss 2f
cw_on8 on8 vss 2f
cw_on9 on9 vss 2f
cw_on10 on10 vss 2f
cw_on11 on11 vss 2f
cw_on12 on12 vss 2f
cw_on13 on13 vss 2f
cw_on14 on14 vss 2f
cw_on15 on15 vss 2f

* power-down, retimed to the rising edge of outb
xretime pd_request outb pd vdd vss vco_pd_retime
cw_pd_request pd_request vss 3f

* power-down polarity
* The pull-down turns stage 1's bottom rails off within a quarter period of band 0. The pull-up only
* releases, and it leaks with vdd across it in power-down, so it is kept at 2 um.
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_pd pd vss 5f
cw_pdb pdb vss 5f

* bias diodes, a stack of two so that ibn sits at two gate drops
xmbias ibn ibn stack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstack stack stack vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_stack stack vss 2f

* offset current, half (vdd - Vgs) / R and half about Vgs / R
* The first part is nearly flat over temperature and the second falls as it warms, which
* keeps the offset's share of the current, and so the relative gain, alike cold and hot.
xmoff pbias vdd offset vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xroff offset offsetsink vss sky130_fd_pr__res_high_po w=1 l=240
xmoffgs pbias ibn offsetgs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xroffgs offsetgs offsetsink vss sky130_fd_pr__res_high_po w=1 l=90
xmoffsw offsetsink pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_offsetsink offsetsink vss 2f

* degenerated V-to-I
xmvi pbias vctrl source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrvi source sink vss sky130_fd_pr__res_high_po w=1 l=40
xmvisw sink pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring supply mirror, 1 to 15
xmdiode mirror pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcascode pbias vcascode mirror mirror sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmhead vring pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 m=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
cw_pbias pbias vss 5f
cw_mirror mirror vss 5f

* cascode bias, one gate drop under the ring supply
xmreplica vcascode vcascode vring vring sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsink vcascode stack sinksw vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsinksw sinksw pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vcascode vcascode vss 2f

* power-down: ring supply and mirror gate at vdd, so the pattern below is static
* A mirror gate held at vss would start the ring faster, but the off lvt cascode then
* leaked 11 uA into it at ff and 125 C.
xmringup vring pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbiasup pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcascodeoff vcascode pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmringcap vss vring vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_vring vring vss 5f

* ring, with the twist into stage 1
xstage1 ring4b ring4 ring1 ring1b top1a bottom1a top1b bottom1b vring vss vco_stage
xstage2 ring1 ring1b ring2 ring2b vring vss vring vss vring vss vco_stage
xstage3 ring2 ring2b ring3 ring3b vring vss vring vss vring vss vco_stage
xstage4 ring3 ring3b ring4 ring4b vring vss vring vss vring vss vco_stage

* stage 1 rails, open in power-down
* Stage 1 is where the forced pattern disagrees with the ring, so its inverters and latch are
* cut from both rails while pd is high and the two pulls below set its outputs alone. Each
* side has its own rails, because shared ones let the forced outputs draw current through
* the latch of one side and the inverter of the other.
xmtop1a top1a pd vring vring sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmtop1b top1b pd vring vring sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmbottom1a bottom1a pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbottom1b bottom1b pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_top1a top1a vss 2f
cw_top1b top1b vss 2f
cw_bottom1a bottom1a vss 2f
cw_bottom1b bottom1b vss 2f

* power-down pattern
xmforce1 ring1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmforce1b ring1b pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band units, graded for near-equal steps at ss and 125 C, one stage in turn
xunit1 ring1 ring1b on1 vss vco_unit w=2.77 l=2.77 ws=0.61
xunit2 ring2 ring2b on2 vss vco_unit w=2.9 l=2.9 ws=0.66
xunit3 ring3 ring3b on3 vss vco_unit w=3.03 l=3.03 ws=0.72
xunit4 ring4 ring4b on4 vss vco_unit w=3.19 l=3.19 ws=0.79
xunit5 ring1 ring1b on5 vss vco_unit w=3.32 l=3.32 ws=0.85
xunit6 ring2 ring2b on6 vss vco_unit w=3.49 l=3.49 ws=0.93
xunit7 ring3 ring3b on7 vss vco_unit w=3.66 l=3.66 ws=1.02
xunit8 ring4 ring4b on8 vss vco_unit w=3.82 l=3.82 ws=1.11
xunit9 ring1 ring1b on9 vss vco_unit w=4.0 l=4.0 ws=1.21
xunit10 ring2 ring2b on10 vss vco_unit w=4.19 l=4.19 ws=1.31
xunit11 ring3 ring3b on11 vss vco_unit w=4.37 l=4.37 ws=1.43
xunit12 ring4 ring4b on12 vss vco_unit w=4.58 l=4.58 ws=1.56
xunit13 ring1 ring1b on13 vss vco_unit w=4.79 l=4.79 ws=1.7
xunit14 ring2 ring2b on14 vss vco_unit w=5.01 l=5.01 ws=1.85
xunit15 ring3 ring3b on15 vss vco_unit w=5.25 l=5.25 ws=2.02

* level restorer, first inverters on the ring supply so they switch at mid swing
xmr1n level1 ring4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr1p level1 ring4 vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2n level1b ring4b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2p level1b ring4b vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3n level2 level1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3p level2 level1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr4n level2b level1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr4p level2b level1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak cross-coupling to square the two phases
xmr5n level2 level2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr5p level2 level2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr6n level2b level2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr6p level2b level2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output drivers for the divider input and the output buffer
xmr7n outb level2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr7p outb level2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr8n out level2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr8p out level2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_level1 level1 vss 1f
cw_level1b level1b vss 1f
cw_level2 level2 vss 2f
cw_level2b level2b vss 2f
cw_out out vss 10f
cw_outb outb vss 10f
.ends vco
