* osscpclk pfd testbench, div lagging ref by lag ns
.param lag=0 period=40n first=5n enable=70n
.param start={first + lag*1n + (lag < 0 ? period : 0)}

* supplies
vsupply vdd 0 {vdd}
vzero vss 0 0

* ref, div and en through kit buffers
vref ref_source 0 pulse(0 {vdd} {first} 100p 100p {period/2 - 100p} {period})
vdiv div_source 0 pulse(0 {vdd} {start} 100p 100p {period/2 - 100p} {period})
ven en_source 0 pwl(0 0 {enable} 0 {enable + 100p} {vdd})
xrefdriver ref_source vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
xdivdriver div_source vss vss vdd vdd div sky130_fd_sc_hd__buf_2
xendriver en_source vss vss vdd vdd en sky130_fd_sc_hd__buf_1
cw_ref ref 0 10f
cw_div div 0 10f
cw_en en 0 10f

xdut ref div en up upb dn dnb pherr vdd vss pfd

* pump switch gates and the controller input
xload_up up vss vss vdd vdd load_up sky130_fd_sc_hd__inv_1
xload_upb upb vss vss vdd vdd load_upb sky130_fd_sc_hd__inv_1
xload_dn dn vss vss vdd vdd load_dn sky130_fd_sc_hd__inv_1
xload_dnb dnb vss vss vdd vdd load_dnb sky130_fd_sc_hd__inv_1
xload_pherr pherr vss vss vdd vdd load_pherr sky130_fd_sc_hd__inv_1
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f

.options method=trap reltol=1e-4
.control
set wr_singlescale
foreach lag -5 -0.1 0 0.1 1 5
  alterparam lag = $lag
  reset
  tran 100p 260n 0 200p
  set table = "pfd_{$lag}.txt"
  wrdata $table v(ref) v(up) v(upb) v(dn) v(dnb) v(pherr)
  destroy all
end
quit
.endc
.end
