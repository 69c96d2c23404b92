* osscpclk loop settling run, oscillator and divider fitted to the ring's own curve
.param vstart=0.85 phase0=0 refdelay=29.85n enable=60n stop=3.06u
.param trim2=0 trim1=1 trim0=1
.param v1=0.4 v2=0.625 v3=0.84 v4=0.86 v5=1.075 v6=1.3
.param f1=485e6 f2=560e6 f3=597e6 f4=603e6 f5=690e6 f6=772e6
.param divide=24

* supplies
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

* reference through a 50 ohm source and the SoC's clock buffer
vref_src ref_src 0 pulse(0 {vdd} {refdelay} 100p 100p 19.9n 40n)
rref_src ref_src ref_in 50
xref_buf ref_in 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4

* controller outputs through kit buffers
vtrim2 trim2_src 0 {trim2*vdd}
vtrim1 trim1_src 0 {trim1*vdd}
vtrim0 trim0_src 0 {trim0*vdd}
vcal cal_src 0 0
vpd pd_src 0 0
ven pfd_en_src 0 pwl(0 0 {enable} 0 {enable + 100p} {vdd})
xtrim2_buf trim2_src 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_1
xtrim1_buf trim1_src 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_1
xtrim0_buf trim0_src 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_1
xcal_buf cal_src 0 0 vbench vbench cal sky130_fd_sc_hd__buf_1
xpd_buf pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1
xen_buf pfd_en_src 0 0 vbench vbench pfd_en sky130_fd_sc_hd__buf_1

* transistor blocks, wired as in the top level
xbias pd ibn_cp ibp_opamp ibn_vco ibn_cmp vref vdut 0 biasgen
xpfd ref div pfd_en up upb dn dnb pherr vdut 0 pfd
xpump up upb dn dnb trim2 trim1 trim0 ibn_cp ibp_opamp cal vctrl vdut 0 chargepump
xfilter vctrl cal vref vdut 0 loopfilter
xwindow vctrl pd ibn_cmp vref vlo vhi vdut 0 window
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vctrl vctrl 0 30f
cw_div div 0 15f
cw_ref ref 0 20f
cw_vref vref 0 15f
cw_ibn_cp ibn_cp 0 10f
cw_ibp_opamp ibp_opamp 0 10f
cw_ibn_vco ibn_vco 0 10f
cw_ibn_cmp ibn_cmp 0 10f

* oscillator and divider fitted to the ring's transistor curve, phase in divider cycles
* The ring's bias diode stands in for its share of ibn_vco, and 0.1 pF for its V-to-I gate.
xvco_bias ibn_vco ibn_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvco_gate vctrl 0 0.1p
bvco 0 phase i = pwl(v(vctrl), {v1}, {f1}, {v2}, {f2}, {v3}, {f3}, {v4}, {f4}, {v5}, {f5}, {v6}, {f6}) / {divide}
cphase phase 0 1
* The divider's edge is a soft tanh of about 3 ns that a kit buffer squares. A sharper one lands on the
* time-step grid and scatters the edge by 25 ps at a 100 ps step.
bdivider divider_raw 0 v = {vdd} * (0.5 + 0.5 * tanh(4 * sin(2 * pi * (v(phase) - 0.25))))
xdivider_buf divider_raw 0 0 vbench vbench div sky130_fd_sc_hd__buf_2

* loads: the controller's flip-flops
xdiv_load div pherr vbench 0 0 vbench vbench div_q sky130_fd_sc_hd__dfrtp_1
xlo_load ref vlo vbench 0 0 vbench vbench lo_q sky130_fd_sc_hd__dfrtp_1
xhi_load ref vhi vbench 0 0 vbench vbench hi_q sky130_fd_sc_hd__dfrtp_1

.ic v(vctrl)={vstart} v(xfilter.nc1)={vstart} v(phase)={phase0}
.options method=trap klu
.tran 100p {stop}
.control
save v(ref) v(div) v(vctrl) v(phase) i(vdut)
run
set wr_singlescale
wrdata settle.txt v(ref) v(div) v(vctrl) v(phase) i(vdut)
rusage all
quit
.endc
.end
