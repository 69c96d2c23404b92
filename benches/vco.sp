* osscpclk oscillator testbench, tuning curves of every band
.param vc=0.85 band=0 ratio=8 asleep=0 release=1n

.include "vco_circuit.sp"

* Each run starts from an operating point with ring1 and ring1b set apart, so the ring starts at
* once. Start-up from power-down with no initial condition is in vco_startup.sp.
.ic v(xdut.ring1)=0 v(xdut.ring1b)={vdd}
.options method=trap klu

.control
set wr_singlescale
* the mirror's ammeters, set by vco.py
set meters = ( )
save v(out) i(vvco) v(xdut.vring) $meters
let supply = @vvco[dc]
let middle = supply / 2
* measured periods, made here so that they outlive each run's plot
let fastest = 0
let zero_period = 0
let seventh_period = 0

* Time steps and run lengths follow the ring's own periods. A short run of band 0 at 1.3 V, the
* fastest point, at a step fine enough for any corner, gives the first run's step. Its first cycles
* run fast while the ring supply falls, so it reads short and errs towards finer steps.
alter vvctrl dc = 1.3
foreach bit 3 2 1 0
  alter vband$bit dc = 0
end
let check = 2n
delete all
stop when time > $&check
tran 25p 20n 0 25p
while 1
  let now = time[length(time) - 1]
  let count = length(time) - 1
  let above = v(out) gt middle
  let rises = above[1,$&count] * (1 - above[0,$&count - 1])
  let edges = mean(rises) * length(rises)
  if edges ge 6
    let edge_times = rises * time[1,$&count]
    let fastest = (vecmax(edge_times) - vecmin(edge_times + (1 - rises) * 1)) / (edges - 1)
    break
  end
  if now ge 20n
    echo "vco.sp: the first run ended with $&edges edges"
    quit
  end
  let check = now + 0.5n
  delete all
  stop when time > $&check
  resume
end
destroy all

* One run per vctrl and group of bands, each band held until four rising edges of out follow its settling.
* Bands only go up within a run, so a unit never switches off and every off unit keeps its bottom plate
* from the operating point. vctrl never steps within a run, because a falling vctrl slews for many ns.
* vctrl falls from run to run, so band 0 at the last vctrl sets the step of the next run's first band,
* and band 7 sets it for bands 8 to 15.
foreach vc 1.3 0.85 0.4
  foreach first 0 8
    alter vvctrl dc = $vc
    let band = $first
    let last = band + 7
    foreach bit 3 2 1 0
      let code = floor(band / 2 ^ $bit)
      let level = (code - 2 * floor(code / 2)) * supply
      alter vband$bit dc = $&level
    end

    * The ring supply falls from near vdd to its running level in the first cycles. Its time
    * constant follows the ring's own resistance, as the period of band 0 does, so the settling
    * counts ten cycles of band 0 at this vctrl.
    if $first eq 0
      let step = fastest / 50
      let period = fastest
      let settled = 0
      let start = 0
      let check = 10 * period
    else
      let step = seventh_period / 50
      let period = seventh_period * 1.083
      let settled = 1
      let start = 10 * zero_period
      let check = start + 3.5 * period
    end
    let limit = 150 * period
    delete all
    stop when time > $&check
    tran $&step $&limit 0 $&step

    while band <= last
      let now = time[length(time) - 1]
      let count = length(time) - 1
      let above = v(out) gt middle
      let rises = above[1,$&count] * (1 - above[0,$&count - 1]) * (time[0,$&count - 1] ge start)
      let edges = mean(rises) * length(rises)
      if now ge limit
        echo "vco.sp: run at $vc from band $first ended before band $&band had four edges"
        break
      end
      if settled eq 0
        if edges ge 10
          let settled = 1
          let start = now
          let check = start + 3.5 * period
        else
          let check = now + 0.25 * period
        end
      else
        if edges ge 4
          let edge_times = rises * time[1,$&count]
          let measured = (vecmax(edge_times) - vecmin(edge_times + (1 - rises) * limit)) / (edges - 1)
          echo "point curve_{$vc}_{$first}.txt $&band $vc $&start $&now $&step"
          if band eq 0
            let zero_period = measured
          end
          if band eq 7
            let seventh_period = measured
          end
          let band = band + 1
          if band gt last
            break
          end
          foreach bit 3 2 1 0
            let code = floor(band / 2 ^ $bit)
            let level = (code - 2 * floor(code / 2)) * supply
            alter vband$bit dc = $&level
          end
          let period = measured * 1.083
          * the first cycle after a band step still moves with the ring supply
          let start = now + 1.5 * period
          let check = start + 3.5 * period
        else
          let check = now + 0.25 * period
        end
      end
      delete all
      stop when time > $&check
      resume
    end

    set table = "curve_{$vc}_{$first}.txt"
    wrdata $table v(out) i(vvco) v(xdut.vring) $meters
    destroy all
  end
  let fastest = zero_period
end
quit
.endc
.end
