Wanlock phase-step bench
* ----------------------------------------------------------------------------
* step.sp  Lock of code 7 after a 30 degree PA step
* ----------------------------------------------------------------------------
.include benches/pa_model.spice
.include cells/wire_loads.spice
.include cells/wanlock.spice
.include benches/stimulus.spice

* ---------------------------------------------------------------- selects at the sequencer's timing
* The step rows measure the loop, not the logic, so the selects come from
* sources with the sequencer's clock-edge timing and output edges, and
* reach the switches through the core's own kit buffers. Entry 7 is preset
* for three cycles, every select is low for one, then code 7 is held with
* OTA_EN high after two settle cycles. The PA phase steps at 0.7 us. The
* bus already holds entry 7's level after the preset, so the precharge
* lines stay low.
.param edge = 150p
VPRE   pre_s  0 pwl(0 0 45n 0 {45n+edge} {vdd} 105n {vdd} {105n+edge} 0)
VSEL7  sel7_s 0 pwl(0 0 45n 0 {45n+edge} {vdd} 105n {vdd} {105n+edge} 0
+      125n 0 {125n+edge} {vdd})
VEN    en_s   0 pwl(0 0 165n 0 {165n+edge} {vdd})
RPRE   pre_s  preset 50
RSEL7  sel7_s sel7   50
REN    en_s   ota_en 50
VSTEP  step_s 0 pwl(0 0 0.7u 0 0.7005u 1)
RSTEP  step_s step 50

* ---------------------------------------------------------------- core and PA
XW     vdd 0 loi_p loi_n loq_p loq_n ref_p ref_n fb out_p out_n
+      0 0 0 0 0 0 0 sel7 preset ota_en 0 0 0 0 0 0 0 0 0 wanlock
XPA    out_p out_n vdd vdd vdd step fb pa_model

.save v(fb) v(ref_p) v(sel7) v(ota_en) v(xw.xbias.ns) v(xw.ctrl)

.control
option klu
tran 40p 1.9u
write step.raw
.endc
.end
