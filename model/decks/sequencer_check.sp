* ----------------------------------------------------------------------------
* sequencer_check.sp  Sequencer around the loop model, fast code changes
* ----------------------------------------------------------------------------
* The model runs with its typical parameters. After calibration CODE_IN asks
* for 24 codes, 5 2 6 1 7 0 3 4 3 6 2 7 0 5 1 1 4 6 0 2 7 3 5 4, some of
* them 20 ns or 40 ns apart, far inside the 15-cycle refresh time.
.include ROOT/benches/pa_model.spice
.include ROOT/benches/sequencer_cosim.spice
.model loop_model wanlock_model vdd={vdd}

* ---------------------------------------------------------------- supply, clock, reset, start
VDD    vdd 0 {vdd}
VCLK   clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
VRST   rst_s 0 pwl(0 0 30n 0 30.5n {vdd})
VCAL   cal_s 0 pwl(0 0 42n 0 42.5n {vdd})
RCLK   clk_s clk 50
RRST   rst_s rst_n 50
RCAL   cal_s cal_start 50

* ---------------------------------------------------------------- requested codes
VCI0   ci0_s 0 pwl(0 {vdd} 4800n {vdd} 4800.5n 0 4880n 0 4880.5n {vdd} 5540n
+      {vdd} 5540.5n 0 5860n 0 5860.5n {vdd} 5960n {vdd} 5960.5n 0 6000n 0
+      6000.5n {vdd} 6040n {vdd} 6040.5n 0 6560n 0 6560.5n {vdd} 6920n {vdd}
+      6920.5n 0 7000n 0 7000.5n {vdd} 7380n {vdd} 7380.5n 0 8520n 0 8520.5n
+      {vdd} 8960n {vdd} 8960.5n 0)
VCI1   ci1_s 0 pwl(0 {vdd} 4400n {vdd} 4400.5n 0 4800n 0 4800.5n {vdd} 4880n
+      {vdd} 4880.5n 0 5480n 0 5480.5n {vdd} 5540n {vdd} 5540.5n 0 5860n 0
+      5860.5n {vdd} 5960n {vdd} 5960.5n 0 6000n 0 6000.5n {vdd} 6920n {vdd}
+      6920.5n 0 8080n 0 8080.5n {vdd} 8140n {vdd} 8140.5n 0 8180n 0 8180.5n
+      {vdd} 8560n {vdd} 8560.5n 0)
VCI2   ci2_s 0 pwl(0 0 4400n 0 4400.5n {vdd} 4800n {vdd} 4800.5n 0 4840n 0
+      4840.5n {vdd} 4880n {vdd} 4880.5n 0 5480n 0 5480.5n {vdd} 5540n {vdd}
+      5540.5n 0 5960n 0 5960.5n {vdd} 6000n {vdd} 6000.5n 0 6040n 0 6040.5n
+      {vdd} 6540n {vdd} 6540.5n 0 6560n 0 6560.5n {vdd} 6920n {vdd} 6920.5n 0
+      7000n 0 7000.5n {vdd} 7300n {vdd} 7300.5n 0 7380n 0 7380.5n {vdd} 8140n
+      {vdd} 8140.5n 0 8520n 0 8520.5n {vdd} 8540n {vdd} 8540.5n 0 8560n 0
+      8560.5n {vdd})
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
tran 0.2n 10u 0 0.5n
write sequencer_check.raw v(clk) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(preset) v(ota_en) v(code0) v(code1) v(code2) v(cal_done) v(residual)
+ v(held0) v(held1) v(held2) v(held3) v(held4) v(held5) v(held6) v(held7)
+ v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6) v(sense7)
+ v(precharge) v(stale)
.endc
