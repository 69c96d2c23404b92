* Tri-state phase-frequency detector with lock-window flag

* Complementary gate drive for one pump switch. The pass gate in the
* inverted path stands in for the extra inverter of the true path, and the
* weak cross-coupled pair pulls the two crossings together.
.subckt pfd_split in out outb vdd vss

* true path, two inverters, 2:1 PMOS for even edges
xm1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm4 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* inverted path, pass gate and inverter sized like the true output
xm5 pass vdd in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6 pass vss in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7 outb pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm8 outb pass vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* crossing aligner, minimum size so it only trims the skew
xm9 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_mid mid vss 1f
cw_pass pass vss 1f
.ends pfd_split

.subckt pfd ref div en up upb dn dnb pherr vdd vss

* detector flip-flops
xupflop ref vdd resetb vss vss vdd vdd upq sky130_fd_sc_hd__dfrtp_1
xdnflop div vdd resetb vss vss vdd vdd dnq sky130_fd_sc_hd__dfrtp_1

* reset path
* The long-channel stage of dlygate4sd3_1 is faster at ss than at tt, while
* dlygate4sd1_1 slows down at ss like the flip-flops and gates. Six of the
* first and one of the second keep the in-phase pulse inside 2 to 3 ns from
* ff at -40 C to tt at 125 C.
xboth upq dnq vss vss vdd vdd both sky130_fd_sc_hd__and2_1
xresetdelay1 both vss vss vdd vdd reset1 sky130_fd_sc_hd__dlygate4sd3_1
xresetdelay2 reset1 vss vss vdd vdd reset2 sky130_fd_sc_hd__dlygate4sd3_1
xresetdelay3 reset2 vss vss vdd vdd reset3 sky130_fd_sc_hd__dlygate4sd3_1
xresetdelay4 reset3 vss vss vdd vdd reset4 sky130_fd_sc_hd__dlygate4sd3_1
xresetdelay5 reset4 vss vss vdd vdd reset5 sky130_fd_sc_hd__dlygate4sd3_1
xresetdelay6 reset5 vss vss vdd vdd reset6 sky130_fd_sc_hd__dlygate4sd3_1
xresetdelay7 reset6 vss vss vdd vdd reset7 sky130_fd_sc_hd__dlygate4sd1_1
xresetgate reset7 en vss vss vdd vdd resetb sky130_fd_sc_hd__and2b_1

* pump gate drive
xupsplit upq up upb vdd vss pfd_split
xdnsplit dnq dn dnb vdd vss pfd_split

* lock window
* The ramp starts to fall at the first pump edge and is sampled on the edge
* where up and dn are both high, so the window is set by the ramp's RC delay
* and not by the reset delay. A poly resistor and MIM cap set the delay
* because our own long-channel inverters spread 2.4 times over corners.

* ramp NOR, minimum size to keep the load on up and dn low
xmwp1 rampup up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp2 ramp dn rampup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn1 rampfoot up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn2 rampfoot dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RC sets the window, near 2 ns at tt
xrramp ramp rampfoot vss sky130_fd_pr__res_high_po w=0.35 l=20
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* threshold, 2:1 PMOS for a mid-rail trip
xmwp3 late ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwn3 late ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampling clock, minimum NAND on up and dn, 2:1 inverter
xmwp4 sampleb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp5 sampleb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn4 sampleb up samplefoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn5 samplefoot dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp6 sample sampleb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwn6 sample sampleb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master latch, open while sample is low
* The keeper is 4 um long so that late, through the minimum pass gate, can
* flip it well inside the window. A 1 um keeper held master low at tt.
xmwn7 late sampleb master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp7 late sample master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp8 masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwn8 masterb master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp9 master masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn9 master masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave latch, open while sample is high, minimum pass gate
xmwn10 masterb sample slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp10 masterb sampleb slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output for 10 fF and a gate, like the old or2_1
xmwp11 pherr slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmwn11 pherr slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave keeper, a clocked NAND of pherr and en: it holds slave while sample is
* low and lets go while sample is high, so the pass gate writes slave without
* a fight at any corner, and it pulls slave high (pherr low) while en is low.
* The clock devices sit next to slave. Minimum size, since nothing opposes it.
xmwp12 keepp pherr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp13 keepp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp14 slave sample keepp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn14 slave sampleb keepn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn12 keepn pherr keepm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn13 keepm en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_upq upq vss 2f
cw_dnq dnq vss 2f
cw_both both vss 1f
cw_reset1 reset1 vss 1f
cw_reset2 reset2 vss 1f
cw_reset3 reset3 vss 1f
cw_reset4 reset4 vss 1f
cw_reset5 reset5 vss 1f
cw_reset6 reset6 vss 1f
cw_reset7 reset7 vss 1f
cw_resetb resetb vss 3f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_ramp ramp vss 2f
cw_late late vss 1f
cw_sample sample vss 2f
cw_sampleb sampleb vss 2f
cw_master master vss 1f
cw_slave slave vss 1f
cw_pherr pherr vss 10f
.ends pfd
