* osscpclk charge pump, DC currents against vctrl at trim 0, 3 and 7
.include "pump_fixture.sp"
.param sample=0
.csparam sample={sample}
.options klu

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
  if sample eq 0
    alterparam upon = 0
    alterparam dnon = 0
    reset
    foreach vctrl 0.4 0.85 1.3
      alter vout dc = $vctrl
      op
      let up_off = @m.xpump.xcore.xmpb.msky130_fd_pr__pfet_01v8[id] + @m.xpump.xcore.xmp0.msky130_fd_pr__pfet_01v8[id] + @m.xpump.xcore.xmp1.msky130_fd_pr__pfet_01v8[id] + @m.xpump.xcore.xmp2.msky130_fd_pr__pfet_01v8[id]
      let dn_off = @m.xpump.xcore.xmnb.msky130_fd_pr__nfet_01v8[id] + @m.xpump.xcore.xmn0.msky130_fd_pr__nfet_01v8[id] + @m.xpump.xcore.xmn1.msky130_fd_pr__nfet_01v8[id] + @m.xpump.xcore.xmn2.msky130_fd_pr__nfet_01v8[id]
      let vth_p = @m.xpump.xreplica.xmpba.msky130_fd_pr__pfet_01v8[vth]
      let vth_n = @m.xpump.xreplica.xmnba.msky130_fd_pr__nfet_01v8[vth]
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
