* osscpclk divider testbench, input cycles per output cycle at one ratio over three input frequencies
.param ratio=8 ghz1=1.6 ghz2=0.3 ghz3=2.0 cycles1=80 cycles2=80 cycles3=80
.param period1={1n/ghz1} period2={1n/ghz2} period3={1n/ghz3}
.param start1=12n start2={start1 + cycles1*period1} start3={start2 + cycles2*period2}
.param bit3={floor(ratio/8)} bit2={floor(ratio/4) - 2*floor(ratio/8)}
.param bit1={floor(ratio/2) - 2*floor(ratio/4)} bit0={ratio - 2*floor(ratio/2)}

* supplies ramp from zero, so the chain starts in whatever state it falls into
vsupply vdd_divider 0 pwl(0 0 10n {vdd})
vbench vdd_bench 0 pwl(0 0 10n {vdd})
vzero vss 0 0

* VCO clock in three runs of whole cycles, one source each, stacked in series
vclock1 clock1 0 pulse(0 {vdd} {start1} 50p 50p {period1/2 - 50p} {period1} {cycles1})
vclock2 clock2 clock1 pulse(0 {vdd} {start2} 50p 50p {period2/2 - 50p} {period2} {cycles2})
vclock3 source clock2 pulse(0 {vdd} {start3} 50p 50p {period3/2 - 50p} {period3} {cycles3})
xdriver source vss vss vdd_bench vdd_bench in sky130_fd_sc_hd__buf_4
cw_in in 0 10f

* ratio pins tied as the controller holds them
vratio3 ratio3 0 pwl(0 0 10n {bit3*vdd})
vratio2 ratio2 0 pwl(0 0 10n {bit2*vdd})
vratio1 ratio1 0 pwl(0 0 10n {bit1*vdd})
vratio0 ratio0 0 pwl(0 0 10n {bit0*vdd})

xdut in ratio3 ratio2 ratio1 ratio0 out vdd_divider vss divider

* next stage, a flip-flop clock pin and the wire to the PFD
xload out vss vss vss vss vdd_bench vdd_bench load_q sky130_fd_sc_hd__dfrtp_1
cw_out out 0 10f

.options method=trap
.control
set wr_singlescale

* Each run holds two whole output periods after a partial one, which in the
* first run is the power-up period and the one after it, and the fastest run
* comes last so that a miscount there can't spill into the others.
set lock
set first = 1.6
set second = 0.3
set third = 2.0
foreach ratio 0 8 12 15
  let n = 16 + $ratio
  let cycles1 = 3 * n + 16
  let cycles2 = 3 * n + 8
  let cycles3 = 3 * n + 8
  let stop = 12e-9 + (cycles1 / $first + cycles2 / $second + cycles3 / $third) * 1e-9
  alterparam ratio = $ratio
  alterparam ghz1 = $first
  alterparam ghz2 = $second
  alterparam ghz3 = $third
  alterparam cycles1 = $&cycles1
  alterparam cycles2 = $&cycles2
  alterparam cycles3 = $&cycles3
  reset
  tran 100p $&stop 0 500p
  set table = "divider_{$ratio}.txt"
  wrdata $table v(in) v(out) i(vsupply)
  destroy all
end

* lock point, N = 24 at 600 MHz, for the supply power
if $?lock
  alterparam ratio = 8
  alterparam ghz1 = 0.6
  alterparam ghz2 = 0.6
  alterparam ghz3 = 0.6
  alterparam cycles1 = 88
  alterparam cycles2 = 1
  alterparam cycles3 = 1
  reset
  tran 100p 165n 0 500p
  wrdata divider_lock.txt v(in) v(out) i(vsupply)
end
quit
.endc
.end
