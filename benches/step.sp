Wanlock phase-step bench
* ----------------------------------------------------------------------------
* step.sp  Lock of code 7 after a 30 degree PA step
* ----------------------------------------------------------------------------
.include benches/pa_model.spice
.include benches/sequencer_cosim.spice
.include cells/wire_loads.spice
.include cells/wanlock.spice
.include benches/stimulus.spice

* ---------------------------------------------------------------- code and step
* code 7 is locked from about 0.75 us on; the PA phase steps at 1.2 us
VCI    ci_s 0 {vdd}
RCI    ci_s code_in 50
VSTEP  step_s 0 pwl(0 0 1.2u 0 1.2005u 1)
RSTEP  step_s step 50

* ---------------------------------------------------------------- sequencer, core, PA
XSEQ   clk rst_n cal_start code_in code_in code_in
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset ota_en code0 code1 code2 cal_done
+      sequencer_cosim_step
XW     vdd 0 loi_p loi_n loq_p loq_n ref_p ref_n fb out_p out_n
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset ota_en wanlock
XPA    out_p out_n code0 code1 code2 step fb pa_model

.save v(fb) v(ref_p) v(sel7) v(ota_en) v(xw.xbias.ns) v(xw.ctrl)

.control
option klu
tran 40p 2.4u
write step.raw
.endc
.end
