* osscpclk oscillator testbench, lock band and drift over temperature
.param vc=0.85 band=0 ratio=8 asleep=0 release=1n

.include "vco_circuit.sp"

.ic v(xdut.ring1)=0 v(xdut.ring1b)={vdd}
.options method=trap klu

.control
set wr_singlescale
* the corner's period against ff at -40 C, set by vco.py
set period_scale = 1
* set by vco.py from the tuning curves and the run's temperature
set lock_band = 0
set lock_vctrl = 0.85
set drift_bands = ( 0 15 )
set drift_temps = ( 125 )

* the lock band between the curve points, and at the lock point
foreach vc 0.625 1.075 $lock_vctrl
  alterparam band = $lock_band
  alterparam vc = $vc
  reset
  let period = $period_scale * 0.6e-9 * 1.083 ^ $lock_band * (1.83 - 0.7 * $vc)
  let step = period / 50
  let stop = 2.5e-9 + 6.5 * period
  tran $&step $&stop 0 $&step
  set table = "lock_{$vc}.txt"
  wrdata $table v(out) i(vvco)
  destroy all
end

* the same bands at the preset at the ends of the temperature range that this run is not at
foreach end_temp $drift_temps
  foreach band $drift_bands
    alterparam band = $band
    alterparam vc = 0.85
    reset
    option temp = $end_temp
    let period = $period_scale * 0.6e-9 * 1.083 ^ $band * (1.83 - 0.7 * 0.85)
    let step = period / 50
    let stop = 2.5e-9 + 6.5 * period
    tran $&step $&stop 0 $&step
    set table = "drift_{$end_temp}_{$band}.txt"
    wrdata $table v(out) i(vvco)
    destroy all
  end
end
quit
.endc
.end
