* osscpclk spur bench, ring frequency at a staircase of bands and vctrl
.param ratio3=1 ratio2=0 ratio1=0 ratio0=0 stop=100n step=30p

* vtune, band codes and the pd release, written by the run
.include "ring_steps.spice"

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* controller outputs through kit buffers
vratio3_src ratio3_src 0 {ratio3*vdd}
vratio2_src ratio2_src 0 {ratio2*vdd}
vratio1_src ratio1_src 0 {ratio1*vdd}
vratio0_src ratio0_src 0 {ratio0*vdd}
vbias_pd_src bias_pd_src 0 0
xratio3_buf ratio3_src 0 0 vbench vbench ratio3 sky130_fd_sc_hd__buf_1
xratio2_buf ratio2_src 0 0 vbench vbench ratio2 sky130_fd_sc_hd__buf_1
xratio1_buf ratio1_src 0 0 vbench vbench ratio1 sky130_fd_sc_hd__buf_1
xratio0_buf ratio0_src 0 0 vbench vbench ratio0 sky130_fd_sc_hd__buf_1
xbias_pd_buf bias_pd_src 0 0 vbench vbench bias_pd sky130_fd_sc_hd__buf_1
xband3_buf band3_src 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_1
xband2_buf band2_src 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_1
xband1_buf band1_src 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_1
xband0_buf band0_src 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_1
xpd_buf pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1

* the oscillator fed by the bias generator and loaded by the divider, as in the loop
xbias bias_pd ibn_cp ibp_opamp ibn ibn_cmp vref vdd 0 biasgen
xvco vctrl band3 band2 band1 band0 pd ibn out outb vdd 0 vco
xdivider out ratio3 ratio2 ratio1 ratio0 div vdd 0 divider
cw_out out 0 15f
cw_outb outb 0 20f
cw_div div 0 15f
cw_ibn ibn 0 10f

* pump, op-amp and window bias inputs as diodes; the output buffer and the controller as kit gates
xpump_share ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopamp_share ibp_opamp ibp_opamp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_share ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutbuf_load outb 0 0 vdd vdd outb_load sky130_fd_sc_hd__inv_2
xcontrol_load div 0 0 vdd vdd div_load sky130_fd_sc_hd__inv_1

.options method=trap klu
.tran 10p {stop} 0 {step}
.control
* The V-to-I gate's capacitance at 25 MHz, at the first vctrl, with the ring biased before the pd pulse.
op
ac lin 1 25meg 25meg
let input = -imag(i(vtune)) / (2 * pi * 25e6)
echo "input_capacitance = $&input"
save v(out)
run
set wr_singlescale
wrdata ring.txt v(out)
quit
.endc
.end
