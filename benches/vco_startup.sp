* osscpclk oscillator testbench, start-up from power-down and power-down current
.param vc=0.85 band=0 ratio=8 asleep=1 release=1n

.include "vco_circuit.sp"

.options method=trap klu

.control
set wr_singlescale
* supply current with pd held high
op
print i(vvco)

* pd released with no initial condition, the slowest band at the bottom and the fastest at the top
alterparam band = 15
alterparam vc = 0.4
reset
tran 50p 55n 0 50p
wrdata startup_15.txt v(out) v(pd)
destroy all

alterparam band = 0
alterparam vc = 1.3
reset
tran 25p 55n 0 25p
wrdata startup_0.txt v(out) v(pd)
destroy all
quit
.endc
.end
