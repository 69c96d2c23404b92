* osscpclk charge pump, pulse charge and power-up
.include "pump_fixture.sp"

* pulses=0 leaves out the pulse runs when only the mismatch is wanted
.param pulses=1
.csparam pulses={pulses}

* Gear rather than trap, because trap rings on the ammeter current and its charge per period scattered by 0.5 fC
* between neighbouring periods even at a 0.2 ns step.
.options method=gear maxord=2 klu

* charge through the ammeter, 1 mV per fC
* The bench reads this node rather than summing the written current, which spikes by about 100 fC within 1 ns
* of each edge. The sum moved the single-pulse mismatch from 13.5 to 5.1% between largest steps of 1 and 0.05 ns.
fcharge 0 charge vout 1
ccharge charge 0 1p
.ic v(charge)=0

.control
set num_threads=1
set wr_singlescale

* largest steps, which the bench scales for a convergence run
set pulse_step = 1e-9
set powerup_step = 2e-8
save v(charge) v(up) v(dn) v(xpump.vbp) v(xpump.vbn) v(xpump.xcore.gp) v(xpump.xcore.gn)

if pulses eq 1
  * pulse trains from the operating point with cal low, vctrl 0.4 to 1.3 V at trim 3
  alterparam trim2 = 0
  alterparam trim1 = 1
  alterparam trim0 = 1
  foreach vctrl 0.4 0.85 1.3
    alterparam vctrl = $vctrl
    reset
    tran $pulse_step 450n
    wrdata pulses_3_{$vctrl}.txt v(charge) v(up) v(dn) v(xpump.vbp) v(xpump.vbn) v(xpump.xcore.gp) v(xpump.xcore.gn)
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
    tran $pulse_step 450n
    wrdata pulses_{$trim}_0.85.txt v(charge) v(up) v(dn) v(xpump.vbp) v(xpump.vbn) v(xpump.xcore.gp) v(xpump.xcore.gn)
    destroy all
  end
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
tran $powerup_step 11u uic
wrdata powerup.txt i(vout) v(xpump.ctl)
.endc
.end
