* osscpclk oscillator testbench, lock band, supply pushing and drift over temperature
.param vc=0.85 band=0 ratio=8 asleep=0 release=1n

.include "vco_circuit.sp"

.ic v(xdut.ring1)=0 v(xdut.ring1b)={vdd}
.options method=trap klu

.control
set wr_singlescale
* Set by vco.py from the tuning curves: the mirror's ammeters, and one entry a point with its
* expected period, its settling time, and the current step into the ring supply after its count
set meters = ( )
set point_tables = ( lock_0.85.txt )
compose point_vctrl values 0.85
compose point_band values 0
compose point_temp values 27
compose point_supply values 1.8
compose point_period values 1e-9
compose point_settle values 10e-9
compose point_probe values 0
set push_volts = 0.05
save v(out) i(vvco) v(xdut.vring) $meters
let bench_supply = @vbench[dc]

* Every point is its own run from the operating point, held until four rising edges of out
* follow the settling of the ring supply, as for the first band of a curve run in vco.sp.
let index = 0
foreach table $point_tables
  let vc = point_vctrl[index]
  let band = point_band[index]
  let temperature = point_temp[index]
  let supply = point_supply[index]
  let period = point_period[index]
  let start = point_settle[index]
  let probe = point_probe[index]
  option temp = $&temperature
  alter vvctrl dc = $&vc
  alter vvco dc = $&supply
  foreach bit 3 2 1 0
    let code = floor(band / 2 ^ $bit)
    let level = (code - 2 * floor(code / 2)) * bench_supply
    alter vband$bit dc = $&level
  end
  let middle = supply / 2
  let step = period / 50
  let limit = start + 8 * period + 10 * period * (probe gt 0)
  let run_limit = limit + 2 * (point_settle[$&index] + 8 * period) * (probe gt 0)
  let check = start + 3.5 * period
  delete all
  stop when time > $&check
  tran $&step $&run_limit 0 $&step

  while 1
    let now = time[length(time) - 1]
    let count = length(time) - 1
    let above = v(out) gt middle
    let rises = above[1,$&count] * (1 - above[0,$&count - 1]) * (time[0,$&count - 1] ge start)
    let edges = mean(rises) * length(rises)
    if edges ge 4
      echo "point $table $&band $&vc $&start $&now $&step"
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

  * the ring supply's response to a small current step, over six cycles after the count
  if probe gt 0
    alter @i.xdut.iprobe_vring[dc] = $&probe
    let probe_start = now
    let check = now + 6.5 * period
    delete all
    stop when time > $&check
    resume
    let now = time[length(time) - 1]
    echo "probe $table $&probe_start $&now $&probe"
    alter @i.xdut.iprobe_vring[dc] = 0

    * static supply pushing, each supply held for the point's settling and four more edges
    foreach side -1 1
      let level = supply + $side * $push_volts
      alter vvco dc = $&level
      let start = now + point_settle[$&index]
      let check = start + 3.5 * period
      let limit = start + 8 * period
      let middle = level / 2
      while 1
        delete all
        stop when time > $&check
        resume
        let now = time[length(time) - 1]
        let count = length(time) - 1
        let above = v(out) gt middle
        let rises = above[1,$&count] * (1 - above[0,$&count - 1]) * (time[0,$&count - 1] ge start)
        let edges = mean(rises) * length(rises)
        if edges ge 4
          echo "push $table $side $&level $&start $&now"
          break
        end
        if now ge limit
          echo "vco_lock.sp: $table ended with $&edges edges at the supply pushed by $side"
          break
        end
        let check = now + 0.25 * period
      end
    end
    alter vvco dc = $&supply
  end

  wrdata $table v(out) i(vvco) v(xdut.vring) $meters
  destroy all
  let index = index + 1
end
quit
.endc
.end
