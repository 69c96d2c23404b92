* osscpclk top level
.subckt osscpclk ref band3 band2 band1 band0 trim2 trim1 trim0 ratio3 ratio2 ratio1 ratio0
+ cal pfd_en pd sel_vco clk_out div pherr vlo vhi vdd vss

* bias
xbias pd ibn_cp ibp_opamp ibn_vco ibn_cmp vref vdd vss biasgen

* loop
xpfd ref div pfd_en up upb dn dnb pherr vdd vss pfd
xpump up upb dn dnb trim2 trim1 trim0 ibn_cp ibp_opamp cal vctrl vdd vss chargepump
xfilter vctrl cal vref vdd vss loopfilter
xvco vctrl band3 band2 band1 band0 pd ibn_vco vco_out vco_outb vdd vss vco
xdivider vco_out ratio3 ratio2 ratio1 ratio0 div vdd vss divider

* monitors and output
xwindow vctrl pd ibn_cmp vref vlo vhi vdd vss window
xoutbuf vco_outb ref sel_vco pd clk_out vdd vss outbuf

* wire estimates between blocks
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_vctrl vctrl vss 30f
cw_vco_out vco_out vss 15f
cw_vco_outb vco_outb vss 20f
cw_div div vss 15f
cw_ref ref vss 20f
cw_vref vref vss 15f
cw_ibn_cp ibn_cp vss 10f
cw_ibp_opamp ibp_opamp vss 10f
cw_ibn_vco ibn_vco vss 10f
cw_ibn_cmp ibn_cmp vss 10f
.ends osscpclk
