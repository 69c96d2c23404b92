model bench: divider at N = 24 from a kit driver, loaded as in the loop
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

vclock source 0 pulse(0 {vdd} 2n 50p 50p {period/2 - 50p} {period})
xdriver source 0 0 vbench vbench in sky130_fd_sc_hd__buf_4
cw_in in 0 15f

vr3 ratio3 0 {vdd}
vr2 ratio2 0 0
vr1 ratio1 0 0
vr0 ratio0 0 0
xdivider divider in=in ratio3=ratio3 ratio2=ratio2 ratio1=ratio1 ratio0=ratio0 out=div vdd=vdd vss=0

* the PFD's input and the controller's counter
xpfd_load div vbench vbench 0 0 vbench vbench pfd_q sky130_fd_sc_hd__dfrtp_1
xcount_load div vbench vbench 0 0 vbench vbench count_q sky130_fd_sc_hd__dfrtp_1
cw_div div 0 15f
.options method=trap klu
