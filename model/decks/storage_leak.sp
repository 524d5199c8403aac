* ----------------------------------------------------------------------------
* storage_leak.sp  Held entry against a bus at the other window end
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
VDD    vdd 0 {vdd}
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias
ROTA   ibota 0 60k
RPS    ibps  0 60k
RCML   ibcml 0 60k

* ---------------------------------------------------------------- selects and preset low through 50 ohm
RSEL0  sel0 0 50
RSEL1  sel1 0 50
RSEL2  sel2 0 50
RSEL3  sel3 0 50
RSEL4  sel4 0 50
RSEL5  sel5 0 50
RSEL6  sel6 0 50
RSEL7  sel7 0 50
RPRE   preset 0 50

* ---------------------------------------------------------------- two arrays, buses held
* In xfall entry 3 starts at the top of the window over a bus at the bottom,
* in xrise the other way round.
VFALL  bus_fall 0 {level_low}
VRISE  bus_rise 0 {level_high}
XFALL  bus_fall vpre sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset vdd 0
+      fall0 fall1 fall2 fall3 fall4 fall5 fall6 fall7 storage_array
XRISE  bus_rise vpre sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset vdd 0
+      rise0 rise1 rise2 rise3 rise4 rise5 rise6 rise7 storage_array

.ic v(fall3)={level_high} v(rise3)={level_low}

* ---------------------------------------------------------------- run
* A droop of a few microvolts must be resolved. reltol stays at 1e-5,
* because at 1e-6 the operating point fails and the transient op that
* replaces it drops the .ic.
.option reltol=1e-5 abstol=1e-15 vntol=1e-9
.save v(fall3) v(rise3) v(xbias.ns)

.tran 20n {leak_time} 0 20n

.control
run
write storage_leak.raw
.endc
