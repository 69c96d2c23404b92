* osscpclk charge pump with replica bias

* switched current sources
.subckt cp_core up upb dn dnb trim2 trim1 trim0 trim2b trim1b trim0b vbp vbn vpoff vnoff out vdd vss

* local drivers, two stages a line for sharp edges
* An edge over 100 ps shifts on and off unevenly between the sides, because each switch starts to conduct at a level set by the bias it passes.
xdua upm up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdub upm up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xduc upi upm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdud upi upm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdva upbm upb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvb upbm upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdvc upbi upbm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdvd upbi upbm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdda dnm dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddb dnm dn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xddc dni dnm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xddd dni dnm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdea dnbm dnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdeb dnbm dnb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdec dnbi dnbm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xded dnbi dnbm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* up gate switch
xsun gp upi vbp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsup gp upbi vbp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xson gp upbi vpoff vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsop gp upi vpoff vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* up trim gates
xtpn0 gp0 trim0 gp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtpp0 gp0 trim0b gp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtpo0 gp0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpn1 gp1 trim1 gp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpp1 gp1 trim1b gp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpo1 gp1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpn2 gp2 trim2 gp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtpp2 gp2 trim2b gp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtpo2 gp2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up sources, 2.5 uA a unit at gm/Id about 7.5
* L is 3.8 so that the channel charge each source throws onto out at its edges matches the down sinks', which keeps the in-phase pulse free of a doublet.
xmpb out gp vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=3.8 ad=5.51 as=5.51 pd=38.58 ps=38.58
xmp0 out gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=3.8 ad=1.378 as=1.378 pd=10.08 ps=10.08
xmp1 out gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=3.8 ad=2.755 as=2.755 pd=19.58 ps=19.58
xmp2 out gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=3.8 ad=5.51 as=5.51 pd=38.58 ps=38.58

* down gate switch
* The nmos is lvt because a standard pair passing VBN near 0.8 V at ss, -40 C and 1.71 V is barely on, and the
* sink gates then crept up for the whole pulse. The trim gates below use lvt nmos for the same reason.
xsdn gn dni vbn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsdp gn dnbi vbn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsfn gn dnbi vnoff vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsfp gn dni vnoff vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* down trim gates
xtnn0 gn0 trim0 gn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtnp0 gn0 trim0b gn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtno0 gn0 trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtnn1 gn1 trim1 gn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtnp1 gn1 trim1b gn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtno1 gn1 trim1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtnn2 gn2 trim2 gn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtnp2 gn2 trim2b gn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtno2 gn2 trim2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* down sinks, 2.5 uA a unit at gm/Id about 7.5
xmnb out gn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=6.5 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmn0 out gn0 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=6.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmn1 out gn1 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=6.5 ad=1.276 as=1.276 pd=9.38 ps=9.38
xmn2 out gn2 vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=6.5 ad=2.552 as=2.552 pd=18.18 ps=18.18

.ends cp_core

* replica at twice the core's size, always on
.subckt cp_replica trim2 trim1 trim0 trim2b trim1b trim0b vbp vbn fb vdd vss

* trim gates
xtpn0 gp0 trim0 vbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtpp0 gp0 trim0b vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtpo0 gp0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpn1 gp1 trim1 vbp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpp1 gp1 trim1b vbp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpo1 gp1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpn2 gp2 trim2 vbp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtpp2 gp2 trim2b vbp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtpo2 gp2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtnn0 gn0 trim0 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtnp0 gn0 trim0b vbn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtno0 gn0 trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtnn1 gn1 trim1 vbn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtnp1 gn1 trim1b vbn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtno1 gn1 trim1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtnn2 gn2 trim2 vbn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtnp2 gn2 trim2b vbn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtno2 gn2 trim2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* two copies of each core device, so model bins can't skew the ratio
xmpba fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=3.8 ad=5.51 as=5.51 pd=38.58 ps=38.58
xmpbb fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=3.8 ad=5.51 as=5.51 pd=38.58 ps=38.58
xmp0a fb gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=3.8 ad=1.378 as=1.378 pd=10.08 ps=10.08
xmp0b fb gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=3.8 ad=1.378 as=1.378 pd=10.08 ps=10.08
xmp1a fb gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=3.8 ad=2.755 as=2.755 pd=19.58 ps=19.58
xmp1b fb gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=3.8 ad=2.755 as=2.755 pd=19.58 ps=19.58
xmp2a fb gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=3.8 ad=5.51 as=5.51 pd=38.58 ps=38.58
xmp2b fb gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=3.8 ad=5.51 as=5.51 pd=38.58 ps=38.58
xmnba fb vbn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=6.5 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmnbb fb vbn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=6.5 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmn0a fb gn0 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=6.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmn0b fb gn0 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=6.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmn1a fb gn1 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=6.5 ad=1.276 as=1.276 pd=9.38 ps=9.38
xmn1b fb gn1 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=6.5 ad=1.276 as=1.276 pd=9.38 ps=9.38
xmn2a fb gn2 vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=6.5 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmn2b fb gn2 vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=6.5 ad=2.552 as=2.552 pd=18.18 ps=18.18

* dominant node of the replica loop
xcfb fb vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends cp_replica

* slow rail-to-rail transconductor, output current rises when inp is above inm
.subckt cp_opamp inp inm out ibp cal vdd vss

* bias from ibp
xmpd ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt tailp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmpn nbias ibp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnt tailn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos pair, 0.8 uA tail, long and narrow for a low gm
xmn1 d1 inp tailn vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2 d2 inm tailn vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lvt pmos pair, 0.8 uA tail
xmp3 d3 inp tailp vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp4 d4 inm tailp vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 d4 d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* turnarounds
xmp2o x5 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5 x5 x5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4o x6 d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp6 x6 x6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
xmp1o out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6o out x6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5o out x5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3o out d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator with a zero near 40 kHz
xrz out zc vss sky130_fd_pr__res_high_po w=0.35 l=320
xcc zc vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78

* integrator preset while cal is high
* The switch holds the capacitor at a quarter-size copy of M_NBias and its degeneration, so the loop runs
* proportional through the zero resistor during calibration and the capacitor needs no slewing when cal falls.
xmppre pre ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnpre pre pre spre vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrpre spre vss vss sky130_fd_pr__res_high_po w=0.35 l=22
* A full transmission gate, because with an nmos switch alone the whole loop's operating point failed to
* converge in the loop bench's check run.
xmicp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmicn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmspre zc cal pre vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsprep zc calb pre vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cp_opamp

* V_BiasP generator, about 0.1 mA through the diode
.subckt cp_vbiasp ctl ibn vbp vpoff vdd vss
* diode at the sources' length and current density
xmpbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=190 l=3.8 ad=55.1 as=55.1 pd=380.58 ps=380.58

* reservoir, MIM over a pmos gate
xcres vbp vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcmos1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos5 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos6 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos7 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos8 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58

* fixed 80 uA from ibn
xmnfix vbp ibn vss vss sky130_fd_pr__nfet_01v8 w=70.4 l=6.5 ad=20.416 as=20.416 pd=141.38 ps=141.38

* op-amp share, about 20 uA
* VBP sits near 0.33 V at ss and -40 C, so the degeneration may drop only 0.1 to 0.2 V.
xmnbias vbp ctl sdeg vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrdeg sdeg vss vss sky130_fd_pr__res_high_po w=0.35 l=5.5

* pmos off level, an lvt follower above VBP at 40 uA, 280 mV or more beyond threshold
* It follows VBP as the nmos level follows VBN, so both margins shrink together when the die heats. An lvt
* diode from vdd kept a flat margin while the nmos margin halved, and single pulses then split by up to 16%.
xmpo vpoff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=3.8 ad=22.04 as=22.04 pd=152.58 ps=152.58
xmpf vss vbp vpoff vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends cp_vbiasp

* VBN generator and off-level clamps
.subckt cp_vbn ibn vbn vpoff vnoff vdd vss

* ibn input, four units
xmni ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=6.5 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmnm pm ibn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=6.5 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBN diode, 40 units at 0.1 mA
xmpv vbn pm vdd vdd sky130_fd_pr__pfet_01v8 w=105 l=2 ad=30.45 as=30.45 pd=210.58 ps=210.58
xmnv vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=88 l=6.5 ad=25.52 as=25.52 pd=176.58 ps=176.58

* reservoir, MIM over an nmos gate, twice the VBP side's MOS gate because the sinks' gates settle slower
xcres vbn vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcmos1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos3 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos4 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos5 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos6 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos7 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos8 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos9 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos10 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos11 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos12 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos13 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos14 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos15 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmos16 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58

* nmos off level, an lvt follower below VBN at 40 uA, 187 mV or more beyond threshold
* A diode clamp near the nmos threshold leaked 0.8% of Icp. A wider follower gives a smaller swing and less
* dip on VBN, but at w=40 the level sat only 152 mV below threshold at ff and 125 C.
xmnf vdd vbn vnoff vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnk vnoff ibn vss vss sky130_fd_pr__nfet_01v8 w=35.2 l=6.5 ad=10.208 as=10.208 pd=70.98 ps=70.98
xcnoff vnoff vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmosn1 vdd vnoff vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmosn2 vdd vnoff vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58

* pmos off level reservoir
xcpoff vpoff vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmosp1 vss vpoff vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcmosp2 vss vpoff vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58

.ends cp_vbn

.subckt chargepump up upb dn dnb trim2 trim1 trim0 ibn ibp cal out vdd vss

* trim inverters
xip0 trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin0 trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1 trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2 trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xcore up upb dn dnb trim2 trim1 trim0 trim2b trim1b trim0b vbp vbn vpoff vnoff out vdd vss cp_core
xreplica trim2 trim1 trim0 trim2b trim1b trim0b vbp vbn fb vdd vss cp_replica
xopamp out fb ctl ibp cal vdd vss cp_opamp
xvbiasp ctl ibn vbp vpoff vdd vss cp_vbiasp
xvbn ibn vbn vpoff vnoff vdd vss cp_vbn

.ends chargepump
