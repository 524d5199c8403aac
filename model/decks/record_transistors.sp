* ----------------------------------------------------------------------------
* record_transistors.sp  Agreement record on the transistor core
* ----------------------------------------------------------------------------
.include ROOT/benches/pa_model.spice
.include ROOT/cells/wire_loads.spice
.include ROOT/cells/wanlock.spice
.include ROOT/benches/stimulus.spice
.include ROOT/model/decks/record_sources.spice

* ---------------------------------------------------------------- core and PA
XW     vdd 0 loi_p loi_n loq_p loq_n ref_p ref_n fb out_p out_n
+      0 0 0 sel3 0 0 0 sel7 preset ota_en
+      0 0 0 sense3 0 0 0 sense7 precharge wanlock
XPA    out_p out_n b0 b1 b2 step fb pa_model

.save v(fb) v(ref_p) v(sel3) v(sel7) v(preset) v(ota_en) v(precharge) v(xw.xbias.ns) v(xw.ctrl)
+     v(xw.ctrl_array) v(xw.entry3) v(xw.entry7) v(xw.pdp) v(xw.pdn) v(xw.xpre.sense)

.control
option klu reltol=2e-3 chgtol=1e-13
tran 30p 1.69u
write record_transistors.raw
.endc
