* osscpclk jitter bench, charge kicks on the ring beside its unkicked twin
* jitter.py writes the kicked copy of the cell, vco_kicked, whose current sources carry the kicks.
.param vc=0.8 band=5 step=16p stop=100n
.csparam step={step}
.csparam stop={stop}
.include "jitter_ring.sp"
.include "jitter_kicked_cell.spice"

* each ring on its own bias generator, so that neither shares the other's bias current
xbias_kicked pd ibn_cp_kicked ibp_opamp_kicked ibn_kicked ibn_cmp_kicked vref_kicked vdd 0 biasgen
xpump_bias_kicked ibn_cp_kicked ibn_cp_kicked 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopamp_bias_kicked ibp_opamp_kicked ibp_opamp_kicked vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_bias_kicked ibn_cmp_kicked ibn_cmp_kicked 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_twin pd ibn_cp_twin ibp_opamp_twin ibn_twin ibn_cmp_twin vref_twin vdd 0 biasgen
xpump_bias_twin ibn_cp_twin ibn_cp_twin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopamp_bias_twin ibp_opamp_twin ibp_opamp_twin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_bias_twin ibn_cmp_twin ibn_cmp_twin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xkicked vctrl band3 band2 band1 band0 pd ibn_kicked out_kicked outb_kicked vdd 0 vco_kicked
xtwin vctrl band3 band2 band1 band0 pd ibn_twin out_twin outb_twin vdd 0 vco

* kit inverters stand in for the divider's and the output buffer's inputs, which the restorer isolates from the ring
xload_out_kicked out_kicked 0 0 vdd vdd load_out_kicked sky130_fd_sc_hd__inv_1
xload_outb_kicked outb_kicked 0 0 vdd vdd load_outb_kicked sky130_fd_sc_hd__inv_2
xload_out_twin out_twin 0 0 vdd vdd load_out_twin sky130_fd_sc_hd__inv_1
xload_outb_twin outb_twin 0 0 vdd vdd load_outb_twin sky130_fd_sc_hd__inv_2
cw_out_kicked out_kicked 0 15f
cw_outb_kicked outb_kicked 0 20f
cw_ibn_kicked ibn_kicked 0 10f
cw_out_twin out_twin 0 15f
cw_outb_twin outb_twin 0 20f
cw_ibn_twin ibn_twin 0 10f

* Both rings start from the same split, so they run in step until the first kick and creep alike as the
* off band units' plates settle.
.ic v(xkicked.ring1)=0 v(xkicked.ring1b)={vdd} v(xtwin.ring1)=0 v(xtwin.ring1b)={vdd}
.options method=trap klu

.control
set wr_singlescale
save v(xkicked.ring1) v(xkicked.ring2) v(xkicked.ring3) v(xkicked.ring4) v(xkicked.ring1b) v(xkicked.ring2b) v(xkicked.ring3b) v(xkicked.ring4b) v(xtwin.ring1) v(xtwin.ring2) v(xtwin.ring3) v(xtwin.ring4) v(xtwin.ring1b) v(xtwin.ring2b) v(xtwin.ring3b) v(xtwin.ring4b) v(xtwin.vring)
tran $&step $&stop 0 $&step
wrdata kicks.txt v(xkicked.ring1) v(xkicked.ring2) v(xkicked.ring3) v(xkicked.ring4) v(xkicked.ring1b) v(xkicked.ring2b) v(xkicked.ring3b) v(xkicked.ring4b) v(xtwin.ring1) v(xtwin.ring2) v(xtwin.ring3) v(xtwin.ring4) v(xtwin.ring1b) v(xtwin.ring2b) v(xtwin.ring3b) v(xtwin.ring4b) v(xtwin.vring)
quit
.endc
.end
