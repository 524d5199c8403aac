Wanlock bias start-up bench
* ----------------------------------------------------------------------------
* startup.sp  Bias start-up on a fast and a slow supply ramp
* ----------------------------------------------------------------------------
.param tramp = 50n
VDD   vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
XBIAS vdd 0 vref vcm vlob ibota ibps ibcml vpre bias

* ---------------------------------------------------------------- receiving diodes
XDOTA ibota ibota 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XDPS  ibps  ibps  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XDCML ibcml ibcml 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

.control
op
write healthy.raw v(xbias.ns) v(vref)
tran 1n 20u
write fast.raw v(vdd) v(xbias.ns)
alterparam tramp = 100u
reset
tran 20n 120u
write slow.raw v(vdd) v(xbias.ns)
.endc
.end
