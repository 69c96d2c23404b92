* vco: V-to-I, four-stage latched pseudo-differential ring, 4-bit capacitor bands, level restorer

.subckt vco_bank node band3 band2 band1 band0 vss
* binary MIM units of about 9.3 fF, switched to vss
xc0 node bank0 sky130_fd_pr__cap_mim_m3_1 w=1 l=3.9
xc1 node bank1 sky130_fd_pr__cap_mim_m3_1 w=1 l=7.95
xc2 node bank2 sky130_fd_pr__cap_mim_m3_1 w=2 l=8.5
xc3 node bank3 sky130_fd_pr__cap_mim_m3_1 w=2 l=17.18
* switch width scales with the unit count
xs0 bank0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 bank1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 bank2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 bank3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends vco_bank

.subckt vco_stage ina inb outa outb vtop vbot vring vss band3 band2 band1 band0
* main inverters, minimum length for speed, PMOS at 3 x NMOS so the ring runs at a lower supply
xmna outa ina vbot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa outa ina vtop vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnb outb inb vbot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb outb inb vtop vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch as strong as the main pair, so the common-mode loop gain stays under 0.6
xmla outa outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmka outa outb vring vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlb outb outa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb outb outa vring vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bands
xbanka outa band3 band2 band1 band0 vss vco_bank
xbankb outb band3 band2 band1 band0 vss vco_bank
cw_outa outa vss 3f
cw_outb outb vss 3f
.ends vco_stage

.subckt vco vctrl band3 band2 band1 band0 pd ibn out outb vdd vss
* power-down polarity
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* offset current, 5 x ibn
xmbias ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff pbias ibn offset vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmoffsw offset pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degenerated V-to-I, about 10 kohm
xmvi pbias vctrl source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrvi source sink vss sky130_fd_pr__res_high_po w=1 l=30
xmvisw sink pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring supply mirror, 1 to 12
* Low-threshold devices at a wide W/L keep the diode drop small, so the V-to-I stays
* saturated at vctrl 1.3 V and vdd 1.71 V.
xmdiode mirror pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmcascode pbias vcascode mirror mirror sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmhead vring pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 m=12 ad=23.2 as=23.2 pd=160.58 ps=160.58
cw_pbias pbias vss 5f
cw_mirror mirror vss 5f

* cascode bias, one gate drop under the ring supply
* The cascode holds the diode's drain at the ring supply, so diode and header see the same
* drain voltage. Without it the ratio fell from 11 to 7.7 at -40 C and the band edges drifted.
xmreplica vcascode vcascode vring vring sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsink vcascode ibn sinksw vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsinksw sinksw pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vcascode vcascode vss 2f

* ring supply held at vdd in power-down, so the pattern below is static
xmringup vring pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmringcap vss vring vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_vring vring vss 5f

* ring, with the twist into stage 1
xstage1 ring4b ring4 ring1 ring1b top1 bottom1 vring vss band3 band2 band1 band0 vco_stage
xstage2 ring1 ring1b ring2 ring2b vring vss vring vss band3 band2 band1 band0 vco_stage
xstage3 ring2 ring2b ring3 ring3b vring vss vring vss band3 band2 band1 band0 vco_stage
xstage4 ring3 ring3b ring4 ring4b vring vss vring vss band3 band2 band1 band0 vco_stage

* stage 1 rails, open in power-down
* Stage 1 is where the forced pattern disagrees with the ring, so its main pair is cut from
* both rails while pd is high to keep the power-down current at leakage.
xmtop1 top1 pd vring vring sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbottom1 bottom1 pdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down pattern
xmforce1 ring1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmforce1b ring1b pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
