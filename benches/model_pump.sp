model bench: pump on the bias generator, switches held by DC levels
.param vc=0.85 upon=0 dnon=0 t2=0 t1=1 t0=1
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pd 0 0
vcal cal_src 0 0
xcal_buf cal_src 0 0 vbench vbench cal sky130_fd_sc_hd__buf_1

* bias generator, each output through an ammeter into its block
xbias biasgen pd=pd ibn_cp=ibn_cp ibp_opamp=ibp_opamp ibn_vco=ibn_vco ibn_cmp=ibn_cmp vref=vref vdd=vdd vss=0
vmcp ibn_cp ibn_pump 0
vmop ibp_pump ibp_opamp 0
vmvco ibn_vco vco_diode 0
vmcmp ibn_cmp cmp_diode 0
xvco_diode vco_diode vco_diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_diode cmp_diode cmp_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vref vref 0 15f

* switch levels and trim through kit cells, as the PFD and the controller drive them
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

* ammeter holding vctrl
vout vctrl 0 dc {vc} ac 1
xpump chargepump up=up upb=upb dn=dn dnb=dnb trim2=trim2 trim1=trim1 trim0=trim0 ibn=ibn_pump ibp=ibp_pump cal?=cal out=vctrl vdd=vdd vss=0
.options method=trap klu
