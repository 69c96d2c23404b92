* Loop filter with vref preset
.subckt loopfilter vctrl cal vref vdd vss

* R, about 33 kohm at tt
xr vctrl nc1 vss sky130_fd_pr__res_high_po w=1 l=100.4

* C1 in four 6 pF plates
xc1a nc1 vss sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
xc1b nc1 vss sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
xc1c nc1 vss sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
xc1d nc1 vss sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6

* C2, 0.72 pF here, so that with the pump, window, V-to-I gate and top-level wire vctrl holds 1.0 pF at tt
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* preset switches
* lvt on both sides because vref sits mid-rail at 1.71 V. L=0.5 keeps the off leakage low.
xmcb calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn1 vctrl cal vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 vctrl calb vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* C1 is preset directly so the 0.8 us R*C1 does not set the settling
xmn2 nc1 cal vref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 nc1 calb vref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cw_vctrl vctrl vss 20f
cw_nc1 nc1 vss 10f
cw_calb calb vss 2f
cw_vref vref vss 10f

.ends loopfilter
