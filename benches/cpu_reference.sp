* osscpclk CPU reference, ring of 101 sky130_fd_sc_hd__inv_1 at tt, 1.8 V and 27 C
* This deck is the unit of the sign-off's CPU budget, so it must never change.
.include "kit.spice"

.subckt ten in out vpwr vgnd
x1 in vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__inv_1
x2 n1 vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__inv_1
x3 n2 vgnd vgnd vpwr vpwr n3 sky130_fd_sc_hd__inv_1
x4 n3 vgnd vgnd vpwr vpwr n4 sky130_fd_sc_hd__inv_1
x5 n4 vgnd vgnd vpwr vpwr n5 sky130_fd_sc_hd__inv_1
x6 n5 vgnd vgnd vpwr vpwr n6 sky130_fd_sc_hd__inv_1
x7 n6 vgnd vgnd vpwr vpwr n7 sky130_fd_sc_hd__inv_1
x8 n7 vgnd vgnd vpwr vpwr n8 sky130_fd_sc_hd__inv_1
x9 n8 vgnd vgnd vpwr vpwr n9 sky130_fd_sc_hd__inv_1
x10 n9 vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__inv_1
.ends ten

vdd vdd 0 1.8

* 100 stages in tens and one more
xten0 s0 s1 vdd 0 ten
xten1 s1 s2 vdd 0 ten
xten2 s2 s3 vdd 0 ten
xten3 s3 s4 vdd 0 ten
xten4 s4 s5 vdd 0 ten
xten5 s5 s6 vdd 0 ten
xten6 s6 s7 vdd 0 ten
xten7 s7 s8 vdd 0 ten
xten8 s8 s9 vdd 0 ten
xten9 s9 s10 vdd 0 ten
xlast s10 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_1

.ic v(s0)=0
.temp 27
.options method=trap
.tran 5p 100n
.control
set num_threads=1
run
wrdata ring.txt v(s0)
quit
.endc
.end
