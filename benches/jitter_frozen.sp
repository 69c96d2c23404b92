* osscpclk jitter bench, the ring held at points of its cycle for .noise
* jitter.py writes the held copy of the cell, vco_frozen, with a source on every ring node and on the ring
* supply, each sensed by a unit transresistance, and fills in the control lines at each point.
.param vc=0.8 band=5
.include "jitter_ring.sp"
.include "jitter_frozen_cell.spice"

xbias pd ibn_cp ibp_opamp ibn ibn_cmp vref vdd 0 biasgen
xpump_bias ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopamp_bias ibp_opamp ibp_opamp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_bias ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut vctrl band3 band2 band1 band0 pd ibn out outb vdd 0 vco_frozen
xload_out out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1
xload_outb outb 0 0 vdd vdd load_outb sky130_fd_sc_hd__inv_2
cw_out out 0 15f
cw_outb outb 0 20f
cw_ibn ibn 0 10f

* the default sparse solver, because KLU breaks .noise
.control
* points from jitter.py
quit
.endc
.end
