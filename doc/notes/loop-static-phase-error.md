# Static phase error at ss

The settling run of the loop bench at ss (125 °C, 1.71 V) overshot from the 5 ns start to −920 ps at 0.4 us and then crept back only to −320 ps at 3 us, so the largest error over the last ten reference cycles was 351 ps against the 200 ps of the `lock` row. The same run gave 100 ps at tt and 25 ps at ff. The one whole transistor run at ss, with a 2.5 us settle and a start 35 mV below the lock point, was still falling through −160 ps when it stopped.

The cause is the pump's charge per pulse. In lock both sides are on for the reset pulse (2.4 ns at ss), and at ss the charge per down pulse and per up pulse differ by about 10% (`pump_charge_mismatch`), from gate charge that dips VBP and VBN by several percent of their overdrive at each edge. The loop cancels that charge with a standing phase offset of roughly the mismatch times the pulse width, about 0.1 × 2.4 ns ≈ 240 ps plus the residual settling. The fix is in the pump (stiffer bias generators or smaller switched gates, as the pump note describes), not in the loop, and the row stays open until the pump's charge match meets its 3% row.
