* osscpclk oscillator testbench, tuning curves of every band
.param vc=0.85 band=0 ratio=8 asleep=0 release=1n

.include "vco_circuit.sp"

* Each run starts from an operating point with ring1 and ring1b set apart, so the ring starts at
* once. Start-up from power-down with no initial condition is in vco_startup.sp.
.ic v(xdut.ring1)=0 v(xdut.ring1b)={vdd}
.options method=trap klu

.control
set wr_singlescale
* the corner's period against ff at -40 C, set by vco.py
set period_scale = 1
save v(out) i(vvco)
let supply = @vvco[dc]
let middle = supply / 2

* One run per vctrl and group of bands, each band held until four rising edges of out follow its settling.
* Bands only go up within a run, so a unit never switches off and every off unit keeps its bottom plate
* from the operating point. vctrl never steps within a run, because a falling vctrl slews for many ns.
foreach vc 0.4 0.85 1.3
  foreach first 0 8
    alter vvctrl dc = $vc
    let band = $first
    let last = band + 7
    foreach bit 3 2 1 0
      let code = floor(band / 2 ^ $bit)
      let level = (code - 2 * floor(code / 2)) * supply
      alter vband$bit dc = $&level
    end

    * shortest period expected at this corner, for 50 steps a cycle or more
    let period = $period_scale * 0.6e-9 * 1.083 ^ band * (1.83 - 0.7 * $vc)
    let step = period / 50
    let limit = $period_scale * 8e-9 + 8 * (last - band + 1) * period * 1.083 ^ (last - band)
    * the ring supply falls from near vdd to its running level in the first few ns
    let start = $period_scale * 8e-9
    let check = start + 3.5 * period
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
      if edges ge 4
        echo "point curve_{$vc}_{$first}.txt $&band $vc $&start $&now"
        let band = band + 1
        if band gt last
          break
        end
        foreach bit 3 2 1 0
          let code = floor(band / 2 ^ $bit)
          let level = (code - 2 * floor(code / 2)) * supply
          alter vband$bit dc = $&level
        end
        let period = period * 1.083
        * the first cycle after a band step still moves with the ring supply
        let start = now + 1.5 * period
        let check = start + 3.5 * period
      else
        let check = now + 0.25 * period
      end
      delete all
      stop when time > $&check
      resume
    end

    set table = "curve_{$vc}_{$first}.txt"
    wrdata $table v(out) i(vvco)
    destroy all
  end
end
quit
.endc
.end
