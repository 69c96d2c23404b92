* osscpclk oscillator testbench circuit, included by vco.sp and vco_lock.sp
* the oscillator alone on vvco, so that its current is measured apart
vvco vdd_vco 0 {vdd}
vbench vbench 0 {vdd}

* control voltage, codes and power-down, the band code and pd through kit buffers as the
* controller drives them, and the other blocks' static settings as DC levels
vvctrl vctrl 0 {vc}
vband3 band3_source 0 {floor(band / 8) % 2 * vdd}
vband2 band2_source 0 {floor(band / 4) % 2 * vdd}
vband1 band1_source 0 {floor(band / 2) % 2 * vdd}
vband0 band0_source 0 {band % 2 * vdd}
vratio3 ratio3 0 {floor(ratio / 8) % 2 * vdd}
vratio2 ratio2 0 {floor(ratio / 4) % 2 * vdd}
vratio1 ratio1 0 {floor(ratio / 2) % 2 * vdd}
vratio0 ratio0 0 {ratio % 2 * vdd}
vsel sel_vco 0 0
vreference ref 0 0
vpd pd_source 0 pwl(0 {asleep * vdd} {release} {asleep * vdd} {release + 100p} 0)
xband3 band3_source 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_1
xband2 band2_source 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_1
xband1 band1_source 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_1
xband0 band0_source 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_1
xpd pd_source 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1

* bias generator, its other outputs into their blocks' diodes
xbias pd ibn_cp ibp_opamp ibn ibn_cmp vref vbench 0 biasgen
xpump_bias ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopamp_bias ibp_opamp ibp_opamp vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_bias ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vctrl band3 band2 band1 band0 pd ibn out outb vdd_vco 0 vco

* next stages: the divider at N = 24 into the PFD input, and the output buffer
xdivider out ratio3 ratio2 ratio1 ratio0 div vbench 0 divider
xpfd_input div 0 0 vbench vbench div_load sky130_fd_sc_hd__inv_1
xoutbuf outb ref sel_vco pd clk_out vbench 0 outbuf
cclk_out clk_out 0 500f

* wires between blocks
cw_out out 0 15f
cw_outb outb 0 20f
cw_ibn ibn 0 10f
cw_vctrl vctrl 0 30f
cw_div div 0 15f
