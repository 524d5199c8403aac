Wanlock phase shifter bench
* ----------------------------------------------------------------------------
* shifter.sp  Shifter and CML buffer across the write window
* ----------------------------------------------------------------------------
.include benches/shifter_rig.spice

* ---------------------------------------------------------------- run
* stop time is preroll + 10 dwell
.control
tran 20p 160n
write shifter_up.raw
alterparam sweep = -0.025
reset
tran 20p 160n
write shifter_down.raw
.endc
.end
