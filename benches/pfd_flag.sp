* osscpclk pfd lock-window flag after set cycles, in the top level's surroundings
.param period=40n first=20n enable=12n edge=100p

* supplies
vsupply vdd 0 {vdd}
vzero vss 0 0
vbench vbench 0 {vdd}

* cycles 0 and 1 in phase, 2 with div 5 ns early, 3 to 7 in phase, 8 with div 5 ns late, 9 to 12 in phase
.param early={first + 2*period - 5n} late={first + 8*period + 5n}
vref ref_source 0 pulse(0 {vdd} {first} {edge} {edge} {period/2 - edge} {period})
vdiv div_source 0 pwl(
+ 0 0
+ {first} 0 {first + edge} {vdd} {first + period/2} {vdd} {first + period/2 + edge} 0
+ {first + period} 0 {first + period + edge} {vdd} {first + 1.5*period} {vdd} {first + 1.5*period + edge} 0
+ {early} 0 {early + edge} {vdd} {early + period/2} {vdd} {early + period/2 + edge} 0
+ {first + 3*period} 0 {first + 3*period + edge} {vdd}
+ {first + 3.5*period} {vdd} {first + 3.5*period + edge} 0
+ {first + 4*period} 0 {first + 4*period + edge} {vdd}
+ {first + 4.5*period} {vdd} {first + 4.5*period + edge} 0
+ {first + 5*period} 0 {first + 5*period + edge} {vdd}
+ {first + 5.5*period} {vdd} {first + 5.5*period + edge} 0
+ {first + 6*period} 0 {first + 6*period + edge} {vdd}
+ {first + 6.5*period} {vdd} {first + 6.5*period + edge} 0
+ {first + 7*period} 0 {first + 7*period + edge} {vdd}
+ {first + 7.5*period} {vdd} {first + 7.5*period + edge} 0
+ {late} 0 {late + edge} {vdd} {late + period/2} {vdd} {late + period/2 + edge} 0
+ {first + 9*period} 0 {first + 9*period + edge} {vdd}
+ {first + 9.5*period} {vdd} {first + 9.5*period + edge} 0
+ {first + 10*period} 0 {first + 10*period + edge} {vdd}
+ {first + 10.5*period} {vdd} {first + 10.5*period + edge} 0
+ {first + 11*period} 0 {first + 11*period + edge} {vdd}
+ {first + 11.5*period} {vdd} {first + 11.5*period + edge} 0
+ {first + 12*period} 0 {first + 12*period + edge} {vdd}
+ {first + 12.5*period} {vdd} {first + 12.5*period + edge} 0)
ven en_source 0 pwl(0 0 {enable} 0 {enable + edge} {vdd})

* ref through 50 ohm and the SoC's clkbuf_2, div from a buf_1 as the divider's output stage,
* pfd_en from a buf_1 as the controller's output, each with the top level's wire
rref ref_source ref_in 50
xrefdriver ref_in vss vss vbench vbench ref sky130_fd_sc_hd__clkbuf_2
xdivdriver div_source vss vss vbench vbench div sky130_fd_sc_hd__buf_1
xendriver en_source vss vss vbench vbench en sky130_fd_sc_hd__buf_1
cw_ref ref 0 20f
cw_div div 0 15f
cw_en en 0 10f

xdut ref div en up upb dn dnb pherr vdd vss pfd

* the pump's local drivers on each line, as cells/chargepump.spice sizes them, with the top level's wire
xup1n upm up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup1p upm up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup2n upi upm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xup2p upi upm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xupb1n upbm upb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupb1p upbm upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xupb2n upbi upbm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xupb2p upbi upbm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdn1n dnm dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn1p dnm dn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn2n dni dnm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdn2p dni dnm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdnb1n dnbm dnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnb1p dnbm dnb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnb2n dnbi dnbm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdnb2p dnbi dnbm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
* the switch gates that each second driver stage turns, two 60 um gates
cw_upi upi 0 150f
cw_upbi upbi 0 150f
cw_dni dni 0 150f
cw_dnbi dnbi 0 150f

* the controller's pherr input, its flip-flop's pin and wire
cw_pherr pherr 0 5f

* The flag is read as a level at mid-cycle, so ngspice's default reltol serves: 1e-4 gave the same
* flag in every cycle at the nine sign-off points and slave peaks within 0.05 V, at about twice the
* CPU (doc/notes/pfd-flag-stuck-cold.md).
.options method=trap reltol=1e-3
.end
