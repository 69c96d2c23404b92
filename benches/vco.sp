* osscpclk oscillator testbench, tuning curves of every band
.param vc=0.85 band=0 ratio=8 asleep=0 release=1n

.include "vco_circuit.sp"

* Curve points start from an operating point with ring1 and ring1b set apart, so each one is
* settled within a few cycles. Start-up from power-down with no initial condition is in vco_lock.sp.
.ic v(xdut.ring1)=0 v(xdut.ring1b)={vdd}
.options method=trap klu

.control
set wr_singlescale
* the corner's period against ff at -40 C, set by vco.py
set period_scale = 1
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach vc 0.4 0.85 1.3
    alterparam band = $band
    alterparam vc = $vc
    reset
    * shortest period expected at this corner, for 50 steps a cycle or more
    let period = $period_scale * 0.6e-9 * 1.083 ^ $band * (1.83 - 0.7 * $vc)
    let step = period / 50
    let stop = 2.5e-9 + 6.5 * period
    tran $&step $&stop 0 $&step
    set table = "curve_{$band}_{$vc}.txt"
    wrdata $table v(out) i(vvco)
    destroy all
  end
end
quit
.endc
.end
