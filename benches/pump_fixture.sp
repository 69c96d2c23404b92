* charge pump testbench circuit, included by the pump decks
.param trim2=0 trim1=1 trim0=1 vctrl=0.85 upon=0 dnon=0
.param upoff={vdd*(1-upon)} dnoff={vdd*(1-dnon)}
.param ramp=0 calhigh=0 tcal=1

* supplies and bias currents, ramped together in the power-up run
vpump vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vlogic vlogic 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vbias vbias 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
iibn vbias ibn pwl(0 {10u*(1-ramp)} 1u 10u)
iibp ibp 0 pwl(0 {2u*(1-ramp)} 1u 2u)

* both sides pulse in every period at 25 MHz as in lock, except the down side in period 7 and the up side in 9
* Each pulse is 2.5 ns wide at half swing, the PFD's in-phase pulse. A low input turns a side on.
vup_in up_in 0 pwl(0n {upoff} 20n {upoff} 20.1n 0 22.5n 0 22.6n {upoff} 60n {upoff} 60.1n 0 62.5n 0
+ 62.6n {upoff} 100n {upoff} 100.1n 0 102.5n 0 102.6n {upoff} 140n {upoff} 140.1n 0 142.5n 0 142.6n {upoff}
+ 180n {upoff} 180.1n 0 182.5n 0 182.6n {upoff} 220n {upoff} 220.1n 0 222.5n 0 222.6n {upoff} 260n {upoff}
+ 260.1n 0 262.5n 0 262.6n {upoff} 300n {upoff} 300.1n 0 302.5n 0 302.6n {upoff} 340n {upoff} 340.1n 0
+ 342.5n 0 342.6n {upoff} 420n {upoff} 420.1n 0 422.5n 0 422.6n {upoff})
vupb_in upb_in 0 pwl(0n {vdd-upoff} 20n {vdd-upoff} 20.1n {vdd} 22.5n {vdd} 22.6n {vdd-upoff} 60n {vdd-upoff}
+ 60.1n {vdd} 62.5n {vdd} 62.6n {vdd-upoff} 100n {vdd-upoff} 100.1n {vdd} 102.5n {vdd} 102.6n {vdd-upoff}
+ 140n {vdd-upoff} 140.1n {vdd} 142.5n {vdd} 142.6n {vdd-upoff} 180n {vdd-upoff} 180.1n {vdd} 182.5n {vdd}
+ 182.6n {vdd-upoff} 220n {vdd-upoff} 220.1n {vdd} 222.5n {vdd} 222.6n {vdd-upoff} 260n {vdd-upoff}
+ 260.1n {vdd} 262.5n {vdd} 262.6n {vdd-upoff} 300n {vdd-upoff} 300.1n {vdd} 302.5n {vdd} 302.6n {vdd-upoff}
+ 340n {vdd-upoff} 340.1n {vdd} 342.5n {vdd} 342.6n {vdd-upoff} 420n {vdd-upoff} 420.1n {vdd} 422.5n {vdd}
+ 422.6n {vdd-upoff})
vdn_in dn_in 0 pwl(0n {dnoff} 20n {dnoff} 20.1n 0 22.5n 0 22.6n {dnoff} 60n {dnoff} 60.1n 0 62.5n 0
+ 62.6n {dnoff} 100n {dnoff} 100.1n 0 102.5n 0 102.6n {dnoff} 140n {dnoff} 140.1n 0 142.5n 0 142.6n {dnoff}
+ 180n {dnoff} 180.1n 0 182.5n 0 182.6n {dnoff} 220n {dnoff} 220.1n 0 222.5n 0 222.6n {dnoff} 260n {dnoff}
+ 260.1n 0 262.5n 0 262.6n {dnoff} 340n {dnoff} 340.1n 0 342.5n 0 342.6n {dnoff} 380n {dnoff} 380.1n 0
+ 382.5n 0 382.6n {dnoff} 420n {dnoff} 420.1n 0 422.5n 0 422.6n {dnoff})
vdnb_in dnb_in 0 pwl(0n {vdd-dnoff} 20n {vdd-dnoff} 20.1n {vdd} 22.5n {vdd} 22.6n {vdd-dnoff} 60n {vdd-dnoff}
+ 60.1n {vdd} 62.5n {vdd} 62.6n {vdd-dnoff} 100n {vdd-dnoff} 100.1n {vdd} 102.5n {vdd} 102.6n {vdd-dnoff}
+ 140n {vdd-dnoff} 140.1n {vdd} 142.5n {vdd} 142.6n {vdd-dnoff} 180n {vdd-dnoff} 180.1n {vdd} 182.5n {vdd}
+ 182.6n {vdd-dnoff} 220n {vdd-dnoff} 220.1n {vdd} 222.5n {vdd} 222.6n {vdd-dnoff} 260n {vdd-dnoff}
+ 260.1n {vdd} 262.5n {vdd} 262.6n {vdd-dnoff} 340n {vdd-dnoff} 340.1n {vdd} 342.5n {vdd} 342.6n {vdd-dnoff}
+ 380n {vdd-dnoff} 380.1n {vdd} 382.5n {vdd} 382.6n {vdd-dnoff} 420n {vdd-dnoff} 420.1n {vdd} 422.5n {vdd}
+ 422.6n {vdd-dnoff})

* gate drive through kit inverters, as strong as the PFD's
xdrive_up up_in 0 0 vlogic vlogic up sky130_fd_sc_hd__inv_2
xdrive_upb upb_in 0 0 vlogic vlogic upb sky130_fd_sc_hd__inv_2
xdrive_dn dn_in 0 0 vlogic vlogic dn sky130_fd_sc_hd__inv_2
xdrive_dnb dnb_in 0 0 vlogic vlogic dnb sky130_fd_sc_hd__inv_2

* trim and cal through kit buffers
vtrim2_in trim2_in 0 pwl(0 {vdd*trim2*(1-ramp)} 1u {vdd*trim2})
vtrim1_in trim1_in 0 pwl(0 {vdd*trim1*(1-ramp)} 1u {vdd*trim1})
vtrim0_in trim0_in 0 pwl(0 {vdd*trim0*(1-ramp)} 1u {vdd*trim0})
vcal_in cal_in 0 pwl(0 {vdd*calhigh*(1-ramp)} 1u {vdd*calhigh} {tcal} {vdd*calhigh} {tcal+100p} 0)
xbuffer_trim2 trim2_in 0 0 vlogic vlogic trim2 sky130_fd_sc_hd__buf_1
xbuffer_trim1 trim1_in 0 0 vlogic vlogic trim1 sky130_fd_sc_hd__buf_1
xbuffer_trim0 trim0_in 0 0 vlogic vlogic trim0 sky130_fd_sc_hd__buf_1
xbuffer_cal cal_in 0 0 vlogic vlogic cal sky130_fd_sc_hd__buf_1

* ammeter holding out where the filter would be
vout out 0 {vctrl}

xpump up upb dn dnb trim2 trim1 trim0 ibn ibp cal out vdd 0 chargepump
