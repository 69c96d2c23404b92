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
save v(out) i(vvco)
let supply = @vvco[dc]
let middle = supply / 2

* Every point is its own run from the operating point, held until four rising edges of out
* follow the settling of the ring supply, as for the first band of a curve run in vco.sp.
* The lock band comes first at this run's temperature, then the drift bands at the other end.
let lock_part = 1
foreach end_temp here $drift_temps
  if lock_part
    set point_bands = $lock_band
    set point_vctrl = ( 0.625 1.075 $lock_vctrl )
  else
    option temp = $end_temp
    set point_bands = ( $drift_bands )
    set point_vctrl = 0.85
  end
  foreach band $point_bands
    foreach vc $point_vctrl
      if lock_part
        set table = "lock_{$vc}.txt"
      else
        set table = "drift_{$end_temp}_{$band}.txt"
      end
      alter vvctrl dc = $vc
      foreach bit 3 2 1 0
        let code = floor($band / 2 ^ $bit)
        let level = (code - 2 * floor(code / 2)) * supply
        alter vband$bit dc = $&level
      end
      let period = $period_scale * 0.6e-9 * 1.083 ^ $band * (1.83 - 0.7 * $vc)
      let step = period / 50
      let start = $period_scale * 8e-9
      let limit = start + 8 * period
      let check = start + 3.5 * period
      delete all
      stop when time > $&check
      tran $&step $&limit 0 $&step

      while 1
        let now = time[length(time) - 1]
        let count = length(time) - 1
        let above = v(out) gt middle
        let rises = above[1,$&count] * (1 - above[0,$&count - 1]) * (time[0,$&count - 1] ge start)
        let edges = mean(rises) * length(rises)
        if edges ge 4
          echo "point $table $band $vc $&start $&now"
          break
        end
        if now ge limit
          echo "vco_lock.sp: $table ended with $&edges edges"
          break
        end
        let check = now + 0.25 * period
        delete all
        stop when time > $&check
        resume
      end

      wrdata $table v(out) i(vvco)
      destroy all
    end
  end
  let lock_part = 0
end
quit
.endc
.end
