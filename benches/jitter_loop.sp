* osscpclk jitter bench, pump noise at the lock point and the filter node's R, C1 and C2
.param vc=0.8 upon=0 dnon=0 t2=0 t1=1 t0=1
vvdd vdd 0 dc {vdd} ac 1
vbench vbench 0 {vdd}
vpd pd 0 0
vcal cal_src 0 0
xcal_buf cal_src 0 0 vbench vbench cal sky130_fd_sc_hd__buf_1

* bias generator into the blocks as the top level wires it
xbias pd ibn_cp ibp_opamp ibn_vco ibn_cmp vref vdd 0 biasgen
cw_ibn_cp ibn_cp 0 10f
cw_ibp_opamp ibp_opamp 0 10f
cw_ibn_vco ibn_vco 0 10f
cw_ibn_cmp ibn_cmp 0 10f
cw_vref vref 0 15f

* pump on its own output, held at the lock point and sensed by a unit transresistance
vup up_src 0 {upon*vdd}
vdn dn_src 0 {dnon*vdd}
xup_buf up_src 0 0 vbench vbench up sky130_fd_sc_hd__buf_2
xupb_inv up_src 0 0 vbench vbench upb sky130_fd_sc_hd__inv_2
xdn_buf dn_src 0 0 vbench vbench dn sky130_fd_sc_hd__buf_2
xdnb_inv dn_src 0 0 vbench vbench dnb sky130_fd_sc_hd__inv_2
vt2 t2_src 0 {t2*vdd}
vt1 t1_src 0 {t1*vdd}
vt0 t0_src 0 {t0*vdd}
xt2_buf t2_src 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_1
xt1_buf t1_src 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_1
xt0_buf t0_src 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_1
vpump pump_out 0 dc {vc} ac 1
hsense pump_sense 0 vpump 1
xpump up upb dn dnb trim2 trim1 trim0 ibn_cp ibp_opamp cal pump_out vdd 0 chargepump

* filter, window and the oscillator's input on vctrl, with the preset off
vnode vctrl 0 dc {vc} ac 1
xfilter vctrl cal vref vdd 0 loopfilter
xwindow vctrl pd ibn_cmp vref vlo vhi vdd 0 window
xvco vctrl band3 band2 band1 band0 pd ibn_vco out outb vdd 0 vco_smallsignal
gout out 0 out 0 1u
goutb outb 0 outb 0 1u
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
xlo_load 0 vlo vbench 0 0 vbench vbench lo_q sky130_fd_sc_hd__dfrtp_1
xhi_load 0 vhi vbench 0 0 vbench vbench hi_q sky130_fd_sc_hd__dfrtp_1

* the default sparse solver, because KLU breaks .noise
.control
* runs from jitter.py
quit
.endc
.end
