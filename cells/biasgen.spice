* Bias generator and vref
.subckt biasgen pd ibn_cp ibp_opamp ibn_vco ibn_cmp vref vdd vss

* power-down control
xmpdbp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier core
* 10 uA a branch, where the Vgs of m1 stays within 2% over the corners
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 4
xm2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=29.5
* level shift, matched to mf below
xmx vc vc vn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3 vc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* weak pull-up, about 0.5 uA while running
xmsu sense pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn sense vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmst vp sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
xmpd1 vn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2 vc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd3 vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd4 vpf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Vgs/R branch
* Vgs of m1 is copied onto rm, w=1 like the filter R so that ibn_cp * R tracks
xmf vpf vc vb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrm1 vb rm1 vss sky130_fd_pr__res_high_po w=1 l=56
xrm2 rm1 rm2 vss sky130_fd_pr__res_high_po w=1 l=56
xrm3 rm2 rm3 vss sky130_fd_pr__res_high_po w=1 l=56
xrm4 rm3 vss vss sky130_fd_pr__res_high_po w=1 l=56
xmpf vpf vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pump current, 10 uA
xmcp ibn_cp vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* vref amplifier
* vref is about vb * 8/7, so vref and ibn_cp * R follow the same Vgs.
* The divider is 1.6 Mohm because its current unbalances the pair.
* 20 uA tail for the preset slew into 25 pF
xmbt bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb1 bm vb bt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb2 vref vfb bt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* long loads for low offset
xmb3 bm bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 vref bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrf1 vref rf1 vss sky130_fd_pr__res_high_po w=0.35 l=200
* trim, centers vref over the corners
xrf1t rf1 vfb vss sky130_fd_pr__res_high_po w=0.35 l=21
xrf2 vfb rf2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf8 rf7 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* 2 pF keeps the amplifier stable with no preset load
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* other outputs
xmvco ibn_vco vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 uA
xmcmp ibn_cmp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 uA sink
xmop ibp_opamp vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_vn vn vss 3f
cw_vp vp vss 3f
cw_vpf vpf vss 3f
cw_ibn_cp ibn_cp vss 10f
cw_ibp_opamp ibp_opamp vss 10f
cw_ibn_vco ibn_vco vss 10f
cw_ibn_cmp ibn_cmp vss 10f
cw_vref vref vss 20f

.ends biasgen
