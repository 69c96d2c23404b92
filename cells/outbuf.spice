* outbuf: glitch-free switch between VCO and reference, and the 500 fF driver

.subckt outbuf vco ref sel_vco pd out vdd vss

* select decode
xselinv sel_vco vss vss vdd vdd sel_b sky130_fd_sc_hd__inv_1
xseleff sel_b pd vss vss vdd vdd sel_eff sky130_fd_sc_hd__nor2_1
xvcod sel_b pd ref_on vss vss vdd vdd vco_d sky130_fd_sc_hd__nor3_1
xrefd sel_eff vco_on vss vss vdd vdd ref_d sky130_fd_sc_hd__nor2_1
cw_sel_vco sel_vco vss 10f
cw_pd pd vss 10f
cw_sel_b sel_b vss 2f
cw_sel_eff sel_eff vss 2f
cw_vco_d vco_d vss 2f
cw_ref_d ref_d vss 2f

* VCO side, retimed on falling vco edges
* pd clears these flops through vco_d on the next two falling edges while the VCO runs.
* reset_b clears them 10 to 18 ns after pd as well, because a stopped VCO never clocks them.
xvco1 vco vco_d reset_b vss vss vdd vdd vco_meta sky130_fd_sc_hd__dfrtn_1
xvco2 vco vco_meta reset_b vss vss vdd vdd vco_on sky130_fd_sc_hd__dfrtn_1
xvcogate vco vco_on vss vss vdd vdd vco_gated_b sky130_fd_sc_hd__nand2_2
cw_vco vco vss 10f
cw_vco_meta vco_meta vss 2f
cw_vco_on vco_on vss 3f
cw_vco_gated_b vco_gated_b vss 2f

* reference side, retimed on falling ref edges, never reset
xref1 ref ref_d vdd vss vss vdd vdd ref_meta sky130_fd_sc_hd__dfrtn_1
xref2 ref ref_meta vdd vss vss vdd vdd ref_on sky130_fd_sc_hd__dfrtn_1
xrefgate ref ref_on vss vss vdd vdd ref_gated_b sky130_fd_sc_hd__nand2_2
cw_ref ref vss 10f
cw_ref_meta ref_meta vss 2f
cw_ref_on ref_on vss 3f
cw_ref_gated_b ref_gated_b vss 2f

* delayed power-down reset
xpdinv pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1
* 200 squares into 200 fF, longer than two periods of the slowest VCO
xrdelay pd_b pd_b_slow vss sky130_fd_pr__res_high_po w=0.35 l=70
xcdelay pd_b_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrstbuf1 pd_b_slow vss vss vdd vdd reset_n1 sky130_fd_sc_hd__inv_1
xrstbuf2 reset_n1 vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_2
cw_pd_b pd_b vss 2f
cw_pd_b_slow pd_b_slow vss 2f
cw_reset_n1 reset_n1 vss 1f
cw_reset_b reset_b vss 3f

* merge
* nand2_4 to drive the 13 um predriver gate
xmerge vco_gated_b ref_gated_b vss vss vdd vdd mix sky130_fd_sc_hd__nand2_4
cw_mix mix vss 3f

* driver
* 4/9 um, fanout about 6 from the nand2_4 and into the last stage
xmpa drive mix vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 m=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmna drive mix vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_drive drive vss 3f
* 24/54 um for 20-80% edges near 100 ps into 500 fF at ss, P/N 2.25 for duty
xmpb out drive vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 m=12 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmnb out drive vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_out out vss 10f

.ends outbuf
