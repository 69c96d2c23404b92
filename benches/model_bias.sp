model bench: bias generator, filter and window at the corner
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pd 0 0

* bias generator with each block's input diode
xbias biasgen pd=pd ibn_cp=ibn_cp ibp_opamp=ibp_opamp ibn_vco=ibn_vco ibn_cmp=ibn_cmp vref=vref vdd=vdd vss=0
xcp_diode ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop_diode ibp_opamp ibp_opamp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvco_diode ibn_vco ibn_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* window on a slow vctrl ramp, down through vlo and then up through vhi, loaded by the controller's synchronisers
vwin vwin 0 dc 0.85 ac 1 pwl(0 0.85 2u 0.55 27u 0.3 29u 1.15 59u 1.45)
xwindow window vctrl=vwin pd=pd ibn=ibn_cmp vref=vref vlo=vlo vhi=vhi vdd=vdd vss=0
xlo_load 0 vlo vbench 0 0 vbench vbench lo_q sky130_fd_sc_hd__dfrtp_1
xhi_load 0 vhi vbench 0 0 vbench vbench hi_q sky130_fd_sc_hd__dfrtp_1

* filter alone for its admittance, preset off
vcal cal 0 0
vfref fref 0 0.85
vfilter fin 0 dc 0.85 ac 1
xfilter loopfilter vctrl=fin cal=cal vref=fref vdd=vdd vss=0
.options method=trap klu
