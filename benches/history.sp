Wanlock history: judged codes revisited straight after the farthest code
* ----------------------------------------------------------------------------
* history.sp  Wide PA, worst code history, held windows
* ----------------------------------------------------------------------------
.include benches/pa_model.spice
.include benches/history_sources.spice
.include cells/wire_loads.spice
.include cells/wanlock.spice
.include benches/stimulus.spice

* ---------------------------------------------------------------- core and wide PA
* The logic comes from sources with the sequencer's own timing: entries 0, 3
* and 7 preset, locked from 7 down, then 3, 0 and 7 revisited, so codes 3
* and 7 each follow code 0, the code farthest from both.
XW     vdd 0 loi_p loi_n loq_p loq_n ref_p ref_n fb out_p out_n
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset ota_en
+      sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 precharge wanlock
XPA    out_p out_n code0 code1 code2 0 fb pa_model wide=1

.save v(fb) v(ref_p) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+     v(preset) v(ota_en) v(cal_done) v(code0) v(code1) v(code2) v(xw.xbias.ns) v(xw.ctrl)

* The record stops 114 ns into the last refresh, which holds the last
* revisit window.
.control
option klu reltol=2e-3 chgtol=1e-13
tran 30p 2.92u
write history.raw
.endc
.end
