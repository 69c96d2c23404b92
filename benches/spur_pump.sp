* osscpclk spur bench, PFD, pump, filter and the oscillator's input at the lock point
.param vlock=0.85 vco_input=20f trim2=0 trim1=1 trim0=1 enable=10n stop=500n step=200p

* the ref and div edges, the pump instance and the start levels, written by the run
.include "pump_sources.spice"

vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

* ref and div through 50 ohm sources and kit clock buffers
rref_src ref_src ref_in 50
xref_buf ref_in 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
rdiv_src div_src div_in 50
xdiv_buf div_in 0 0 vbench vbench div sky130_fd_sc_hd__clkbuf_4

* controller outputs through kit buffers
vtrim2_src trim2_src 0 {trim2*vdd}
vtrim1_src trim1_src 0 {trim1*vdd}
vtrim0_src trim0_src 0 {trim0*vdd}
vcal_src cal_src 0 0
vpd_src pd_src 0 0
vpfd_en_src pfd_en_src 0 pwl(0 0 {enable} 0 {enable + 100p} {vdd})
xtrim2_buf trim2_src 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_1
xtrim1_buf trim1_src 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_1
xtrim0_buf trim0_src 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_1
xcal_buf cal_src 0 0 vbench vbench cal sky130_fd_sc_hd__buf_1
xpd_buf pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1
xpfd_en_buf pfd_en_src 0 0 vbench vbench pfd_en sky130_fd_sc_hd__buf_1

* transistor blocks, wired as in the top level; the pump is in the written file
xbias pd ibn_cp ibp_opamp ibn_vco ibn_cmp vref vdut 0 biasgen
xpfd ref div pfd_en up upb dn dnb pherr vdut 0 pfd
xfilter vctrl cal vref vdut 0 loopfilter
xwindow vctrl pd ibn_cmp vref vlo vhi vdut 0 window

* The oscillator's input is a MIM of the capacitance that its V-to-I gate shows at 25 MHz, read at this
* corner with the ring biased. The ring itself would pace the run at 600 MHz and triple its cost.
xvco_input vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(vco_input / camimc)} l={sqrt(vco_input / camimc)}
xvco_bias ibn_vco ibn_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ammeter holding vctrl at the lock point until the run opens rhold
vhold hold 0 {vlock}
rhold hold vctrl 10

* wires between blocks
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vctrl vctrl 0 30f
cw_ref ref 0 20f
cw_div div 0 15f
cw_vref vref 0 15f
cw_ibn_cp ibn_cp 0 10f
cw_ibp_opamp ibp_opamp 0 10f
cw_ibn_vco ibn_vco 0 10f
cw_ibn_cmp ibn_cmp 0 10f

* controller flip-flops on div, pherr and the window flags
xdiv_load div pherr vbench 0 0 vbench vbench div_q sky130_fd_sc_hd__dfrtp_1
xlo_load ref vlo vbench 0 0 vbench vbench lo_q sky130_fd_sc_hd__dfrtp_1
xhi_load ref vhi vbench 0 0 vbench vbench hi_q sky130_fd_sc_hd__dfrtp_1

* The net charge per cycle is what is left of a doublet of 10 to 40 fC, so the charge tolerance comes
* down from its default of 10 fC, at which the zero-charge offset moved by up to 150 ps.
.options method=trap klu chgtol=1e-16
.tran 20p {stop} 0 {step}
.end
