model bench: oscillator on the bias generator, loaded by the divider
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vbias_pd bias_pd 0 0

xbias biasgen pd=bias_pd ibn_cp=ibn_cp ibp_opamp=ibp_opamp ibn_vco=ibn_vco ibn_cmp=ibn_cmp vref=vref vdd=vdd vss=0
xcp_diode ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop_diode ibp_opamp ibp_opamp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_diode ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band, ratio and pd through kit buffers, N = 24
xb3_buf band3_src 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_1
xb2_buf band2_src 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_1
xb1_buf band1_src 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_1
xb0_buf band0_src 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_1
vr3 ratio3 0 {vdd}
vr2 ratio2 0 0
vr1 ratio1 0 0
vr0 ratio0 0 0
xpd_buf pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1

xvco vco vctrl=vctrl band3=band3 band2=band2 band1=band1 band0=band0 pd_request=pd ibn=ibn_vco out=out outb=outb vdd=vdd vss=0
xdivider divider in=out ratio3=ratio3 ratio2=ratio2 ratio1=ratio1 ratio0=ratio0 out=div vdd=vdd vss=0
xdiv_load div 0 0 vbench vbench div_q sky130_fd_sc_hd__inv_1
xoutb_load outb 0 0 vdd vdd outb_q sky130_fd_sc_hd__inv_2
cw_out out 0 15f
cw_outb outb 0 20f
cw_div div 0 15f
.options method=trap klu
