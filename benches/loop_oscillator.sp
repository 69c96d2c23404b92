* osscpclk loop bench, ring frequency at one band and vctrl as the ring runs in the loop
.param band3=0 band2=1 band1=0 band0=0 ratio3=1 ratio2=0 ratio1=0 ratio0=0
.param vtune=0.85 step=33p stop=45n
.csparam step={step}
.csparam stop={stop}

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtune vctrl 0 {vtune}

* controller outputs through kit buffers
vband3 band3_src 0 {band3*vdd}
vband2 band2_src 0 {band2*vdd}
vband1 band1_src 0 {band1*vdd}
vband0 band0_src 0 {band0*vdd}
vratio3 ratio3_src 0 {ratio3*vdd}
vratio2 ratio2_src 0 {ratio2*vdd}
vratio1 ratio1_src 0 {ratio1*vdd}
vratio0 ratio0_src 0 {ratio0*vdd}
vpd pd_src 0 0
xband3_buf band3_src 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_1
xband2_buf band2_src 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_1
xband1_buf band1_src 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_1
xband0_buf band0_src 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_1
xratio3_buf ratio3_src 0 0 vbench vbench ratio3 sky130_fd_sc_hd__buf_1
xratio2_buf ratio2_src 0 0 vbench vbench ratio2 sky130_fd_sc_hd__buf_1
xratio1_buf ratio1_src 0 0 vbench vbench ratio1 sky130_fd_sc_hd__buf_1
xratio0_buf ratio0_src 0 0 vbench vbench ratio0 sky130_fd_sc_hd__buf_1
xpd_buf pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1

* ring, divider and bias as in the top level
xbias pd ibn_cp ibp_opamp ibn_vco ibn_cmp vref vdd 0 biasgen
xvco vctrl band3 band2 band1 band0 pd ibn_vco vco_out vco_outb vdd 0 vco
xdivider vco_out ratio3 ratio2 ratio1 ratio0 div vdd 0 divider
cw_vco_out vco_out 0 15f
cw_vco_outb vco_outb 0 20f
cw_div div 0 15f
cw_ibn_vco ibn_vco 0 10f

* the other blocks' bias diodes, the output buffer's clock pins and the PFD's div input
xpump_bias ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopamp_bias ibp_opamp ibp_opamp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_bias ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_outb vco_outb 0 0 vdd vdd outb_load sky130_fd_sc_hd__inv_2
xload_div div 0 0 vdd vdd div_load sky130_fd_sc_hd__inv_1

* The ring starts from the same split as in the check, so its bias and bank nodes settle alike.
.ic v(xvco.ring1)=0 v(xvco.ring1b)={vdd}
* A 1 Tohm shunt on every node lets the operating point converge with the ring split at ff and 0.4 V.
.options method=trap klu rshunt=1e12
.tran {step} {stop}
.control
save v(vco_out)
set wr_singlescale
run
wrdata oscillator_0.txt v(vco_out)

* further points at this band
quit
.endc
.end
