* ----------------------------------------------------------------------------
* model_loop.sp  Model through calibration, revisits and code changes
* ----------------------------------------------------------------------------
* The loop bench's sequencer, clock and CODE_IN timeline around the model in
* place of the core and the PA.
.include ROOT/benches/pa_model.spice
.include ROOT/benches/sequencer_cosim.spice

* ---------------------------------------------------------------- supply, clock, reset, start
VDD    vdd 0 {vdd}
VCLK   clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
VRST   rst_s 0 pwl(0 0 30n 0 30.5n {vdd})
VCAL   cal_s 0 pwl(0 0 42n 0 42.5n {vdd})
RCLK   clk_s clk 50
RRST   rst_s rst_n 50
RCAL   cal_s cal_start 50

* ---------------------------------------------------------------- operating codes, as the loop bench
VCI0   ci0_s 0 pwl(0u {vdd} 5.40u {vdd} 5.4005u 0 5.82u 0 5.8205u {vdd} 6.24u {vdd}
+      6.2405u 0 7.08u 0 7.0805u {vdd})
VCI1   ci1_s 0 pwl(0u {vdd} 5.40u {vdd} 5.4005u 0 6.24u 0 6.2405u {vdd} 6.66u {vdd}
+      6.6605u 0 7.08u 0 7.0805u {vdd})
VCI2   ci2_s 0 pwl(0u 0 5.0u 0 5.0005u {vdd} 6.66u {vdd} 6.6605u 0 7.08u 0 7.0805u {vdd})
RCI0   ci0_s code_in0 50
RCI1   ci1_s code_in1 50
RCI2   ci2_s code_in2 50

* ---------------------------------------------------------------- sequencer, PA code, model
XSEQ   clk rst_n cal_start code_in0 code_in1 code_in2
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset ota_en code0 code1 code2 cal_done
+      sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 precharge stale
+      sequencer_cosim
XCODE  code0 code1 code2 0 pa_phase pa_amp pa_code
NLOOP  sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset ota_en
+      sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 precharge pa_phase pa_amp
+      residual fb_amp ctrl bus held0 held1 held2 held3 held4 held5 held6 held7 loop_model

.control
pre_osdi wanlock.osdi
tran 0.2n 7.7u 0 0.5n
write model_loop.raw v(residual) v(fb_amp) v(ctrl) v(bus) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(sel4) v(sel5) v(sel6) v(sel7) v(preset) v(ota_en) v(cal_done) v(held0) v(held3) v(held7) v(precharge)
.endc
