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
* Six dlygate4sd3_1 set the in-phase pulse near 2.5 ns. This cell is faster
* at 125 C than at 27 C, which offsets the slower flip-flops at ss.
xboth upq dnq vss vss vdd vdd both sky130_fd_sc_hd__and2_1
xresetdelay1 both vss vss vdd vdd reset1 sky130_fd_sc_hd__dlygate4sd3_1
xresetdelay2 reset1 vss vss vdd vdd reset2 sky130_fd_sc_hd__dlygate4sd3_1
xresetdelay3 reset2 vss vss vdd vdd reset3 sky130_fd_sc_hd__dlygate4sd3_1
xresetdelay4 reset3 vss vss vdd vdd reset4 sky130_fd_sc_hd__dlygate4sd3_1
xresetdelay5 reset4 vss vss vdd vdd reset5 sky130_fd_sc_hd__dlygate4sd3_1
xresetdelay6 reset5 vss vss vdd vdd reset6 sky130_fd_sc_hd__dlygate4sd3_1
xresetgate reset6 en vss vss vdd vdd resetb sky130_fd_sc_hd__and2b_1

* pump gate drive
xupsplit upq up upb vdd vss pfd_split
xdnsplit dnq dn dnb vdd vss pfd_split

* lock window
* The sampling clocks run through fourteen of the reset path's delay cells, so
* up or dn still high there flags a phase error beyond the window.
xrefdelay1 ref vss vss vdd vdd refdelay1 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay2 refdelay1 vss vss vdd vdd refdelay2 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay3 refdelay2 vss vss vdd vdd refdelay3 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay4 refdelay3 vss vss vdd vdd refdelay4 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay5 refdelay4 vss vss vdd vdd refdelay5 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay6 refdelay5 vss vss vdd vdd refdelay6 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay7 refdelay6 vss vss vdd vdd refdelay7 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay8 refdelay7 vss vss vdd vdd refdelay8 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay9 refdelay8 vss vss vdd vdd refdelay9 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay10 refdelay9 vss vss vdd vdd refdelay10 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay11 refdelay10 vss vss vdd vdd refdelay11 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay12 refdelay11 vss vss vdd vdd refdelay12 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay13 refdelay12 vss vss vdd vdd refdelay13 sky130_fd_sc_hd__dlygate4sd3_1
xrefdelay14 refdelay13 vss vss vdd vdd refdelay14 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay1 div vss vss vdd vdd divdelay1 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay2 divdelay1 vss vss vdd vdd divdelay2 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay3 divdelay2 vss vss vdd vdd divdelay3 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay4 divdelay3 vss vss vdd vdd divdelay4 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay5 divdelay4 vss vss vdd vdd divdelay5 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay6 divdelay5 vss vss vdd vdd divdelay6 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay7 divdelay6 vss vss vdd vdd divdelay7 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay8 divdelay7 vss vss vdd vdd divdelay8 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay9 divdelay8 vss vss vdd vdd divdelay9 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay10 divdelay9 vss vss vdd vdd divdelay10 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay11 divdelay10 vss vss vdd vdd divdelay11 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay12 divdelay11 vss vss vdd vdd divdelay12 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay13 divdelay12 vss vss vdd vdd divdelay13 sky130_fd_sc_hd__dlygate4sd3_1
xdivdelay14 divdelay13 vss vss vdd vdd divdelay14 sky130_fd_sc_hd__dlygate4sd3_1
xupsample refdelay14 up en vss vss vdd vdd uplate sky130_fd_sc_hd__dfrtp_1
xdnsample divdelay14 dn en vss vss vdd vdd dnlate sky130_fd_sc_hd__dfrtp_1
xlate uplate dnlate vss vss vdd vdd pherr sky130_fd_sc_hd__or2_1

cw_upq upq vss 2f
cw_dnq dnq vss 2f
cw_both both vss 1f
cw_resetb resetb vss 3f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_pherr pherr vss 10f
.ends pfd
