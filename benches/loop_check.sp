* osscpclk ten-cycle transistor check, every block from the top level
.param band3=0 band2=1 band1=0 band0=0 ratio3=1 ratio2=0 ratio1=0 ratio0=0 trim2=0 trim1=1 trim0=1
.param vstart=0.85 lead=1n hold=60n settle=20n ringcycles=18 divide=24 cycles=10.25
.csparam hold={hold}
.csparam lead={lead}
.csparam settle={settle}
.csparam ringcycles={ringcycles}
.csparam divide={divide}
.csparam cycles={cycles}
.csparam vmid={vdd/2}
.csparam vhigh={vdd}

* supplies, with a meter in each block's own supply
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}
vmeter_bias vdut vdut_bias 0
vmeter_pfd vdut vdut_pfd 0
vmeter_pump vdut vdut_pump 0
vmeter_filter vdut vdut_filter 0
vmeter_vco vdut vdut_vco 0
vmeter_divider vdut vdut_divider 0
vmeter_window vdut vdut_window 0
vmeter_outbuf vdut vdut_outbuf 0

* reference through a 50 ohm source and the SoC's clock buffer
* Its phase and the PFD enable are moved by the control section once the divider's phase is known.
vref_src ref_src 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rref_src ref_src ref_in 50
xref_buf ref_in 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
ven_src pfd_en_src 0 pulse(0 {vdd} 1 100p 100p 1 2)
xen_buf pfd_en_src 0 0 vbench vbench pfd_en sky130_fd_sc_hd__buf_1

* controller outputs held at the preset codes
vband3 band3_src 0 {band3*vdd}
vband2 band2_src 0 {band2*vdd}
vband1 band1_src 0 {band1*vdd}
vband0 band0_src 0 {band0*vdd}
vtrim2 trim2_src 0 {trim2*vdd}
vtrim1 trim1_src 0 {trim1*vdd}
vtrim0 trim0_src 0 {trim0*vdd}
vratio3 ratio3_src 0 {ratio3*vdd}
vratio2 ratio2_src 0 {ratio2*vdd}
vratio1 ratio1_src 0 {ratio1*vdd}
vratio0 ratio0_src 0 {ratio0*vdd}
vcal cal_src 0 0
vpd pd_src 0 0
vsel sel_vco_src 0 {vdd}
xband3_buf band3_src 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_1
xband2_buf band2_src 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_1
xband1_buf band1_src 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_1
xband0_buf band0_src 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_1
xtrim2_buf trim2_src 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_1
xtrim1_buf trim1_src 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_1
xtrim0_buf trim0_src 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_1
xratio3_buf ratio3_src 0 0 vbench vbench ratio3 sky130_fd_sc_hd__buf_1
xratio2_buf ratio2_src 0 0 vbench vbench ratio2 sky130_fd_sc_hd__buf_1
xratio1_buf ratio1_src 0 0 vbench vbench ratio1 sky130_fd_sc_hd__buf_1
xratio0_buf ratio0_src 0 0 vbench vbench ratio0 sky130_fd_sc_hd__buf_1
xcal_buf cal_src 0 0 vbench vbench cal sky130_fd_sc_hd__buf_1
xpd_buf pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1
xsel_buf sel_vco_src 0 0 vbench vbench sel_vco sky130_fd_sc_hd__buf_1

* The top level comes as the bench's metered copy (benches/loop.py), with a supply port for each block.
xdut ref band3 band2 band1 band0 trim2 trim1 trim0 ratio3 ratio2 ratio1 ratio0
+ cal pfd_en pd sel_vco clk_out div pherr vlo vhi
+ vdut_bias vdut_pfd vdut_pump vdut_filter vdut_vco vdut_divider vdut_window vdut_outbuf 0 osscpclk_metered

* loads: the stated output load and the controller's flip-flops
cload clk_out 0 500f
xdiv_load div pherr vbench 0 0 vbench vbench div_q sky130_fd_sc_hd__dfrtp_1
xlo_load ref vlo vbench 0 0 vbench vbench lo_q sky130_fd_sc_hd__dfrtp_1
xhi_load ref vhi vbench 0 0 vbench vbench hi_q sky130_fd_sc_hd__dfrtp_1

* The whole loop's operating point failed at tt once the pump was extracted (gmin and source stepping both gave
* up), so the pump's bias levels get starting values near where they settle (pump bench, tt).
.nodeset v(xdut.xpump.vbp)={vdd-1.14} v(xdut.xpump.vbn)=0.78 v(xdut.xpump.vpoff)={vdd-0.53}
+ v(xdut.xpump.vnoff)=0.23 v(xdut.xpump.fb)={vstart} v(xdut.xpump.ctl)=0.67
.ic v(xdut.vctrl)={vstart} v(xdut.xfilter.nc1)={vstart} v(xdut.xvco.ring1)=0 v(xdut.xvco.ring1b)={vdd}
* A 1 Tohm shunt on every node lets the operating point converge with the ring split at ff and 0.4 V.
.options method=trap klu rshunt=1e12
.tran 33p {hold + lead + 60n + cycles * 41n}
.control
save v(ref) v(div) v(clk_out) v(xdut.vco_out) v(xdut.vctrl) i(vdut) i(vmeter_bias) i(vmeter_pfd) i(vmeter_pump) i(vmeter_filter) i(vmeter_vco) i(vmeter_divider) i(vmeter_window) i(vmeter_outbuf)

* open loop until the ring has settled
stop when time = $&hold
run

* divider period from the ring's own cycles, and the reference buffer's delay
meas tran ring_first when v(xdut.vco_out)=$&vmid rise=1 td=$&settle
meas tran ring_last when v(xdut.vco_out)=$&vmid rise=$&ringcycles td=$&settle
meas tran div_last when v(div)=$&vmid rise=last
meas tran ref_first when v(ref)=$&vmid rise=1
let divider_period = divide * (ring_last - ring_first) / (ringcycles - 1)
let reference_lag = ref_first - 5.05n

* the first compared divider edge, with the reference lead before it and the enable 10 ns earlier
let compared = div_last + divider_period * ceil((hold + lead + 12n - div_last) / divider_period)
let reference_delay = compared - lead - reference_lag - 50p
let enable_delay = compared - lead - 10n
echo "compared_edge_s = $&compared"
alter @vref_src[pulse] = [ 0 $&vhigh $&reference_delay 100p 100p 19.9n 40n ]
alter @ven_src[pulse] = [ 0 $&vhigh $&enable_delay 100p 100p 1 2 ]

* ten reference cycles with the loop closed
let check_end = compared + cycles * 40n
stop when time = $&check_end
resume

set wr_singlescale
wrdata check.txt v(ref) v(div) v(clk_out) v(xdut.vco_out) v(xdut.vctrl) i(vdut) i(vmeter_bias) i(vmeter_pfd) i(vmeter_pump) i(vmeter_filter) i(vmeter_vco) i(vmeter_divider) i(vmeter_window) i(vmeter_outbuf)
rusage all
quit
.endc
.end
