* osscpclk charge pump, DC currents against vctrl at trim 0, 3 and 7
.include "pump_fixture.sp"
.param sample=0 levels=1
.csparam sample={sample}
.csparam levels={levels}
.options klu

* sense units for the off currents and thresholds
* The extracted pump has no device names to probe, so copies of one source unit and one sink unit are biased as
* the core's are with both sides off: gates on the pump's off levels (or on the rail for a unit trimmed off) and
* drains at vctrl, each on its own supply so that the pump's currents stay as they were.
vsense_p sense_p 0 {vdd}
vsense_d sense_d 0 {vctrl}
xsense_up sense_d xpump.vpoff sense_p sense_p sky130_fd_pr__pfet_01v8 w=4.75 l=3.8 ad=1.378 as=1.378 pd=10.08 ps=10.08
xsense_upx sense_d sense_p sense_p sense_p sky130_fd_pr__pfet_01v8 w=4.75 l=3.8 ad=1.378 as=1.378 pd=10.08 ps=10.08
xsense_dn sense_d xpump.vnoff 0 0 sky130_fd_pr__nfet_01v8 w=2.2 l=6.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
xsense_dnx sense_d 0 0 0 sky130_fd_pr__nfet_01v8 w=2.2 l=6.5 ad=0.638 as=0.638 pd=4.98 ps=4.98

.control
set num_threads=1
set wr_singlescale
let start = 0.3 + 0.1 * sample
let stop = 1.4 - 0.1 * sample
foreach trim 0 3 7
  let bit2 = floor($trim / 4)
  let bit1 = floor($trim / 2) - 2 * bit2
  let bit0 = $trim - 2 * floor($trim / 2)
  alterparam trim2 = $&bit2
  alterparam trim1 = $&bit1
  alterparam trim0 = $&bit0

  * one side on
  foreach side 1 2
    let upon = $side eq 1
    let dnon = $side eq 2
    alterparam upon = $&upon
    alterparam dnon = $&dnon
    reset
    dc vout $&start $&stop 0.05
    wrdata dc_{$trim}_{$side}.txt i(vout) v(xpump.fb) i(vpump)
    destroy all
  end

  * both sides off, for each side's leakage, the bias levels and the supply current
  if levels eq 1
    alterparam upon = 0
    alterparam dnon = 0
    reset
    foreach vctrl 0.4 0.85 1.3
      alter vout dc = $vctrl
      alter vsense_d dc = $vctrl
      op

      * four base units and the trimmed units of the core, of eleven
      let units = 4 + bit0 + 2 * bit1 + 4 * bit2
      let up_off = units * @m.xsense_up.msky130_fd_pr__pfet_01v8[id] + (11 - units) * @m.xsense_upx.msky130_fd_pr__pfet_01v8[id]
      let dn_off = units * @m.xsense_dn.msky130_fd_pr__nfet_01v8[id] + (11 - units) * @m.xsense_dnx.msky130_fd_pr__nfet_01v8[id]
      let vth_p = @m.xsense_up.msky130_fd_pr__pfet_01v8[vth]
      let vth_n = @m.xsense_dn.msky130_fd_pr__nfet_01v8[vth]
      let vbp = v(xpump.vbp)
      let vbn = v(xpump.vbn)
      let vpoff = v(xpump.vpoff)
      let vnoff = v(xpump.vnoff)
      let supply = i(vpump)
      echo off_point $trim $vctrl $&up_off $&dn_off $&vth_p $&vth_n $&vbp $&vbn $&vpoff $&vnoff $&supply
      destroy all
    end
  end
end
.endc
.end
