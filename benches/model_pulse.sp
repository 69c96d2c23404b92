model bench: PFD driving the pump, ref and div from kit buffers
.param vc=0.85 t2=0 t1=1 t0=1
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pd 0 0
vcal cal 0 0
ven en_src 0 {vdd}
xen_buf en_src 0 0 vbench vbench en sky130_fd_sc_hd__buf_1

xbias biasgen pd=pd ibn_cp=ibn_cp ibp_opamp=ibp_opamp ibn_vco=ibn_vco ibn_cmp=ibn_cmp vref=vref vdd=vdd vss=0
xvco_diode ibn_vco ibn_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_diode ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vt2 t2_src 0 {t2*vdd}
vt1 t1_src 0 {t1*vdd}
vt0 t0_src 0 {t0*vdd}
xt2_buf t2_src 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_1
xt1_buf t1_src 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_1
xt0_buf t0_src 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_1

* ref through 50 ohm and the SoC's clock buffer, div from a kit buffer as the divider's output stage
rref ref_src ref_in 50
xref_buf ref_in 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
xdiv_buf div_src 0 0 vbench vbench div sky130_fd_sc_hd__buf_2

xpfd pfd ref=ref div=div en=en up=up upb=upb dn=dn dnb=dnb pherr=pherr vdd=vdd vss=0
vout vctrl 0 {vc}
xpump chargepump up=up upb=upb dn=dn dnb=dnb trim2=trim2 trim1=trim1 trim0=trim0 ibn=ibn_cp ibp=ibp_opamp cal?=cal out=vctrl vdd=vdd vss=0
xpherr_load div pherr vbench 0 0 vbench vbench pherr_q sky130_fd_sc_hd__dfrtp_1
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_ref ref 0 20f
cw_div div 0 15f
.options method=trap klu
