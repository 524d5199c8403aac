* ============================================================================
* sequencer_cosim.spice    Sequencer RTL in ngspice through Icarus
* ============================================================================
* d_cosim takes every input of the module in port order, then every output,
* with vector bits most significant first. Keep one input vector and one
* output vector, so the order still holds if the image is built with
* Verilator, whose vlnggen reorders ports. The image is built from
* rtl/sequencer.sv into build/sim before a run.

* ----------------------------------------------------------------------------
* Calibration image
* ----------------------------------------------------------------------------
* The input bridge has one threshold at half supply to avoid an unknown level
* on a slow clock edge, which Icarus would take as a second posedge. The
* d_cosim delay stands for the clock-to-output time of the flip-flops.

.subckt sequencer_cosim CLK RST_N CAL_START CODE_IN0 CODE_IN1 CODE_IN2
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PRESET OTA_EN CODE0 CODE1 CODE2 CAL_DONE
+ SENSE0 SENSE1 SENSE2 SENSE3 SENSE4 SENSE5 SENSE6 SENSE7 PRECHARGE STALE

Ainputs  [CLK RST_N CAL_START CODE_IN2 CODE_IN1 CODE_IN0]
+        [d_clk d_rst_n d_cal_start d_code_in2 d_code_in1 d_code_in0] sequencer_in
Alogic   [d_clk d_rst_n d_cal_start d_code_in2 d_code_in1 d_code_in0]
+        [d_code2 d_code1 d_code0 d_cal_done d_sel7 d_sel6 d_sel5 d_sel4
+         d_sel3 d_sel2 d_sel1 d_sel0 d_preset d_ota_en d_sense7 d_sense6
+         d_sense5 d_sense4 d_sense3 d_sense2 d_sense1 d_sense0 d_precharge
+         d_stale] sequencer_logic
Aoutputs [d_code2 d_code1 d_code0 d_cal_done d_sel7 d_sel6 d_sel5 d_sel4
+         d_sel3 d_sel2 d_sel1 d_sel0 d_preset d_ota_en d_sense7 d_sense6
+         d_sense5 d_sense4 d_sense3 d_sense2 d_sense1 d_sense0 d_precharge
+         d_stale]
+        [CODE2 CODE1 CODE0 CAL_DONE SEL7 SEL6 SEL5 SEL4
+         SEL3 SEL2 SEL1 SEL0 PRESET OTA_EN SENSE7 SENSE6
+         SENSE5 SENSE4 SENSE3 SENSE2 SENSE1 SENSE0 PRECHARGE
+         STALE] sequencer_out

.model sequencer_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model sequencer_out   dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/sequencer.vvp"] delay=200p
.ends sequencer_cosim
