osscpclk loop on behavioural blocks, the reference for the transistor loop
.param vdd=1.8 kvco=270e6 f0=600e6 v0=0.85 icp=17.5u ndiv=24 tstart=5n
* reference: rising edges at tstart + k*40n
vref ref 0 pulse(0 {vdd} {tstart} 100p 100p 19.9n 40n)
* vco and divider as one phase accumulator, in cycles of the divided clock
bvco 0 phase i = (f0 + kvco*(v(vctrl)-v0))/ndiv
cphase phase 0 1
bdiv div 0 v = {vdd}*(0.5 + 0.5*tanh(50*sin(2*pi*(v(phase)-0.25))))
.ic v(phase)=0.0
* pfd: two XSPICE flip-flops and an AND with a 2.5 ns reset
aadc [ref div] [refd divd] adc1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aone [one_src] [one_d] adc1
vone one_src 0 {vdd}
aupf one_d refd null rst upd nup dff1
adnf one_d divd null rst dnd ndn dff1
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
aand [upd dnd] rst and1
.model and1 d_and(rise_delay=2.5n fall_delay=10p)
adac [upd dnd] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
* pump and filter
bcp 0 vctrl i = {icp}*(v(up) - v(dn))/{vdd}
r1 vctrl c1top 33k
c1 c1top 0 24p
c2 vctrl 0 1p
.ic v(vctrl)=0.85 v(c1top)=0.85
.tran 20p 3.2u uic
.control
run
meas tran e1 when v(div)=0.9 rise=1
let te = 0
set wr_singlescale
wrdata loop_behavioural.txt v(ref) v(div) v(vctrl)
quit
.endc
.end
