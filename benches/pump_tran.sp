* osscpclk charge pump, pulse charge and power-up
.include "pump_fixture.sp"

* Gear rather than trap, because trap rings on the ammeter current and its charge per period scattered by 0.5 fC
* between neighbouring periods even at a 0.2 ns step. Gear agrees within 0.25 fC between 1 ns and 0.2 ns steps.
.options method=gear maxord=2 klu

.control
set num_threads=1
set wr_singlescale
save i(vout) v(up) v(dn) v(xpump.vbp) v(xpump.vbn) v(xpump.xcore.gp) v(xpump.xcore.gn)

* pulse trains from the operating point with cal low, vctrl 0.4 to 1.3 V at trim 3
alterparam trim2 = 0
alterparam trim1 = 1
alterparam trim0 = 1
foreach vctrl 0.4 0.85 1.3
  alterparam vctrl = $vctrl
  reset
  tran 1n 450n
  wrdata pulses_3_{$vctrl}.txt i(vout) v(up) v(dn) v(xpump.vbp) v(xpump.vbn) v(xpump.xcore.gp) v(xpump.xcore.gn)
  destroy all
end

* trims 0 and 7 at the middle of the range
alterparam vctrl = 0.85
foreach trim 0 7
  let bit = $trim / 7
  alterparam trim2 = $&bit
  alterparam trim1 = $&bit
  alterparam trim0 = $&bit
  reset
  tran 1n 450n
  wrdata pulses_{$trim}_0.85.txt i(vout) v(up) v(dn) v(xpump.vbp) v(xpump.vbn) v(xpump.xcore.gp) v(xpump.xcore.gn)
  destroy all
end

* power-up at trim 3 with cal high and both sides on, so the ammeter reads the up/down balance
alterparam trim2 = 0
alterparam trim1 = 1
alterparam trim0 = 1
alterparam vctrl = 0.85
alterparam ramp = 1
alterparam calhigh = 1
alterparam tcal = 8u
alterparam upon = 1
alterparam dnon = 1
reset
save i(vout) v(xpump.ctl)
tran 20n 11u uic
wrdata powerup.txt i(vout) v(xpump.ctl)
.endc
.end
