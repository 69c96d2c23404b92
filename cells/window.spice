* Window comparators on vctrl
.subckt window vctrl pd ibn vref vlo vhi vdd vss

* power-down control
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias
* 2 uA in
xmd ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdpd ibn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 uA into the pmos bias diode
xmbn pb ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpd pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold amplifier
* top = vref * 26/17 = 1.3 V, tap at 8/17 gives 0.4 V
xmat at ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma1 a1 tap at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2 a2 vref at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma3 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA into the string, twice the density of ma4
xmao top a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmapd a2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc a2 top sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* threshold string, 26 units of about 50 kohm
xrs1 top s1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs2 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs3 s2 s3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs4 s3 s4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs5 s4 s5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs6 s5 s6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs7 s6 s7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs8 s7 s8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs9 s8 tap vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs10 tap s10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs11 s10 s11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs12 s11 s12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs13 s12 s13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs14 s13 s14 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs15 s14 s15 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs16 s15 s16 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs17 s16 s17 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs18 s17 vlth vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs19 vlth s19 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs20 s19 s20 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs21 s20 s21 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs22 s21 s22 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs23 s22 s23 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs24 s23 s24 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs25 s24 s25 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs26 s25 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* high comparator, nmos pair at 1.3 V
xmht ht ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh1 h1 vctrl ht vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh2 h2 top ht vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh3 h1 h1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh4 h2 h2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cross pair 4/3 of the diodes for about 20 mV hysteresis
* long loads so the lvt pmos keeps some Vsg at ff 125 C, where its Vth is near 0.1 V
xmh5 h1 h2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh6 h2 h1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh7 hg h1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh8 ho h2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh9 hg hg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh10 ho hg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhpd ho pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low comparator, pmos pair at 0.4 V
xmlt lt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1 l1 vctrl lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml2 l2 vlth lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml3 l1 l1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4 l2 l2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross pair 1.25 times the diodes, this side runs in weak inversion
xml5 l1 l2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml6 l2 l1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml7 lg l1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml8 lo l2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml9 lg lg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml10 lo lg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlpd lo pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
xmip lob lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin lob lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlo1 nl1 lob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlo2 vlo pd nl1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlo3 vlo lob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlo4 vlo pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhi1 nh1 ho vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhi2 vhi pd nh1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhi3 vhi ho vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhi4 vhi pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
cw_top top vss 5f
cw_tap tap vss 2f
cw_vlth vlth vss 3f
cw_a2 a2 vss 2f
cw_ho ho vss 2f
cw_lo lo vss 2f
cw_vctrl vctrl vss 10f
cw_vref vref vss 10f
cw_vlo vlo vss 10f
cw_vhi vhi vss 10f
cw_ibn ibn vss 10f

.ends window
