Wanlock whole-loop bench
* ----------------------------------------------------------------------------
* loop.sp  Whole loop: preset, lock of every code, revisits
* ----------------------------------------------------------------------------
.include benches/pa_model.spice
.include benches/sequencer_cosim.spice
.include cells/wire_loads.spice
.include cells/wanlock.spice
.include benches/stimulus.spice

* ---------------------------------------------------------------- operating codes
* Calibration ends near 4.83 us with code 0, and CODE_IN holds 3, so code 3
* follows code 0. Each later request lands inside the refresh before it,
* which serves 7, 4, 5, 6, 0 and 7 in turn, every 420 ns. The last visit
* takes code 7 straight after code 0, the farthest code from it.
VCI0   ci0_s 0 pwl(0u {vdd} 5.40u {vdd} 5.4005u 0 5.82u 0 5.8205u {vdd} 6.24u {vdd}
+      6.2405u 0 7.08u 0 7.0805u {vdd})
VCI1   ci1_s 0 pwl(0u {vdd} 5.40u {vdd} 5.4005u 0 6.24u 0 6.2405u {vdd} 6.66u {vdd}
+      6.6605u 0 7.08u 0 7.0805u {vdd})
VCI2   ci2_s 0 pwl(0u 0 5.0u 0 5.0005u {vdd} 6.66u {vdd} 6.6605u 0 7.08u 0 7.0805u {vdd})
RCI0   ci0_s code_in0 50
RCI1   ci1_s code_in1 50
RCI2   ci2_s code_in2 50

* ---------------------------------------------------------------- sequencer, core, PA
XSEQ   clk rst_n cal_start code_in0 code_in1 code_in2
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset ota_en code0 code1 code2 cal_done
+      sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 precharge stale
+      sequencer_cosim
XW     vdd 0 loi_p loi_n loq_p loq_n ref_p ref_n fb out_p out_n
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset ota_en
+      sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 precharge wanlock
XPA    out_p out_n code0 code1 code2 0 fb pa_model

.save v(fb) v(ref_p) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+     v(preset) v(ota_en) v(cal_done) i(vdd) v(xw.xbias.ns) v(xw.ctrl)

.control
option klu reltol=2e-3 chgtol=1e-13
tran 30p 7.7u
write loop.raw
.endc
.end
