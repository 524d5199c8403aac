* ----------------------------------------------------------------------------
* record_model.sp  Agreement record on the model
* ----------------------------------------------------------------------------
.include ROOT/benches/pa_model.spice
.include ROOT/model/decks/record_sources.spice

* ---------------------------------------------------------------- PA code and model
XCODE  b0 b1 b2 step pa_phase pa_amp pa_code
NLOOP  0 0 0 sel3 0 0 0 sel7 preset ota_en
+      0 0 0 sense3 0 0 0 sense7 precharge pa_phase pa_amp
+      residual fb_amp ctrl bus held0 held1 held2 held3 held4 held5 held6 held7 loop_model

.control
pre_osdi wanlock.osdi
tran 0.1n 1.69u 0 0.2n
write record_model.raw v(residual) v(fb_amp) v(ctrl) v(bus) v(sel3) v(sel7) v(preset) v(ota_en) v(held3) v(held7)
+ v(precharge)
.endc
