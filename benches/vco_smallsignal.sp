* osscpclk oscillator small-signal testbench, supply transfer, mirror loop and control-path noise
* vco_smallsignal.py writes the cell copy (ring replaced by its lock-point R and C) and fills in the set lines.
.param supply=1.8 vc=0.85 band=0

.include "vco_smallsignal_cell.spice"

* one supply for the oscillator and the bias generator, as at the top level
vsupply vdd_vco 0 {supply} ac 1
vvctrl vctrl 0 {vc}
vband3 band3 0 {floor(band / 8) % 2 * supply}
vband2 band2 0 {floor(band / 4) % 2 * supply}
vband1 band1 0 {floor(band / 2) % 2 * supply}
vband0 band0 0 {band % 2 * supply}

* bias generator, its other outputs into their blocks' diodes
xbias 0 ibn_cp ibp_opamp ibn ibn_cmp vref vdd_vco 0 biasgen
xpump_bias ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopamp_bias ibp_opamp ibp_opamp vdd_vco vdd_vco sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_bias ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vctrl band3 band2 band1 band0 pd_pin ibn out outb vdd_vco 0 vco_smallsignal
* The copy holds its own pd low, so its port and the restorer's outputs only need a DC path.
* The paths are conductances, because a resistor would add noise of its own.
gpd_pin pd_pin 0 pd_pin 0 1u
gout out 0 out 0 1u
goutb outb 0 outb 0 1u
cw_ibn ibn 0 10f
cw_vctrl vctrl 0 30f

.control
set wr_singlescale
set wr_vecnames
* set by vco_smallsignal.py
set noise = 0

op
echo "operating point"
print v(xdut.vring) v(xdut.gate_load)
wrdata operating.txt v(xdut.vring)
destroy all

* supply to ring supply, mirror loop closed
ac dec 10 1k 1g
wrdata supply.txt v(xdut.vring)
destroy all

* mirror loop, voltage then current injection at the gates of the diode and the header
alter vsupply acmag = 0
alter @v.xdut.vinject[acmag] = 1
ac dec 20 1k 1g
wrdata loop_voltage.txt v(xdut.gate_drive) v(xdut.gate_load)
destroy all
alter @v.xdut.vinject[acmag] = 0
alter @i.xdut.iinject[acmag] = 1
ac dec 20 1k 1g
wrdata loop_current.txt i(v.xdut.vinject)
destroy all
alter @i.xdut.iinject[acmag] = 0
alter vsupply acmag = 1

* control-path noise on the ring supply, every device's share
if $noise eq 1
  noise v(xdut.vring) vsupply dec 10 10 1g 1
  setplot noise1
  wrdata noise.txt all
end
quit
.endc
.end
