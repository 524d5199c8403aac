* ----------------------------------------------------------------------------
* storage_follower.sp  Precharge follower offset, time constant and slew
* ----------------------------------------------------------------------------
* Entry 3 is driven by a source, sensed and followed onto a load capacitor
* far above the follower's own output capacitance. Each run sweeps the
* bus against the entry across the window, then steps the entry from
* first_v to second_v: 10 mV at VREF for the time constant, the whole
* window each way for the slew limits. With hold at 0, PRECHARGE falls
* instead and leaves the drive switch's charge on the floating load.

* ---------------------------------------------------------------- supply and bias
VDD    vdd 0 {vdd}
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias
RPS    ibps  0 60k
RCML   ibcml 0 60k
XOTA   vcm vcm ctrl 0 ibota vdd 0 ota
RCTRL  ctrl 0 1g

* ---------------------------------------------------------------- sense and precharge high
VSNS   sns_s 0 {vdd}
VPCH   pch_s 0 pwl(0 {vdd} {edge_time} {vdd} {edge_time+150p} {hold*vdd})
RSNS   sns_s sense3    50
RPCH   pch_s precharge 50

* ---------------------------------------------------------------- entry source and bus load
VE3    e3_s 0 dc 0.5 pwl(0 {first_v} {edge_time} {first_v} {edge_time+0.2n} {second_v})
RE3    e3_s entry3 1
CLOAD  bus 0 {load}
XPRE   0 0 0 entry3 0 0 0 0 0 0 0 sense3 0 0 0 0 precharge bus ibota vdd 0 precharge

.control
option klu
save v(bus) v(entry3) v(xbias.ns)
dc ve3 0.25 0.80 0.025
write storage_follower_dc.raw
tran 20p 60n
write storage_follower.raw
.endc
