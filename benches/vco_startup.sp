* osscpclk oscillator testbench, start-up from power-down and power-down current
.param vc=0.85 band=0 ratio=8 asleep=1 release=1n

.include "vco_circuit.sp"

.options method=trap klu

.control
set wr_singlescale
let supply = @vvco[dc]
let low = 0.1 * supply
let high = 0.9 * supply

* supply current with pd held high
op
print i(vvco)
destroy all
save v(out) v(pd)

* pd released with no initial condition, the slowest band at the bottom and the fastest at the top
* A run stops once out has fallen through 10% and risen through 90% four times each after pd falls,
* which is past the third full-swing edge that vco.py reads, or at 55 ns.
* 35 steps a cycle of each point's running period, set by vco.py from the tuning curves
set step_slow = 50p
set step_fast = 25p
foreach band 15 0
  if $band eq 15
    let level = 0.4
    let step = $step_slow
  else
    let level = 1.3
    let step = $step_fast
  end
  alter vvctrl dc = $&level
  foreach bit 3 2 1 0
    let code = floor($band / 2 ^ $bit)
    let bit_level = (code - 2 * floor(code / 2)) * supply
    alter vband$bit dc = $&bit_level
  end
  let check = 1n + 40 * step
  delete all
  stop when time > $&check
  tran $&step 55n 0 $&step

  while 1
    let now = time[length(time) - 1]
    let count = length(time) - 1
    let awake = time[1,$&count] gt 1n
    let above = v(out) gt high
    let rises = above[1,$&count] * (1 - above[0,$&count - 1]) * awake
    let below = v(out) lt low
    let falls = below[1,$&count] * (1 - below[0,$&count - 1]) * awake
    let swings = mean(rises) * length(rises)
    let returns = mean(falls) * length(falls)
    if swings ge 4
      if returns ge 4
        break
      end
    end
    if now ge 55n
      break
    end
    let check = now + 40 * step
    delete all
    stop when time > $&check
    resume
  end

  set table = "startup_{$band}.txt"
  wrdata $table v(out) v(pd)
  destroy all
end
quit
.endc
.end
