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
* Code 3 at the end of calibration, then 3 and 7 alternating every three
* clocks from 4.36 us (the sequencer holds each for its refresh time), then
* 4 at 5.00 us, 5 at 5.38 us and 6 at 5.76 us
VCI0   ci0_s 0 pwl(0u {vdd} 5.0u {vdd} 5.0005u 0 5.38u 0 5.3805u {vdd} 5.76u {vdd}
+      5.7605u 0)
VCI1   ci1_s 0 pwl(0u {vdd} 5.0u {vdd} 5.0005u 0 5.76u 0 5.7605u {vdd})
VCI2   ci2_s 0 pwl(0u 0 4.36u 0 4.3605u {vdd} 4.42u {vdd} 4.4205u 0 4.48u 0
+      4.4805u {vdd} 4.54u {vdd} 4.5405u 0 4.6u 0 4.6005u {vdd}
+      4.66u {vdd} 4.6605u 0 4.72u 0 4.7205u {vdd} 4.78u {vdd} 4.7805u 0
+      4.84u 0 4.8405u {vdd} 4.9u {vdd} 4.9005u 0 4.96u 0 4.9605u {vdd})
RCI0   ci0_s code_in0 50
RCI1   ci1_s code_in1 50
RCI2   ci2_s code_in2 50

* ---------------------------------------------------------------- sequencer, core, PA
XSEQ   clk rst_n cal_start code_in0 code_in1 code_in2
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset ota_en code0 code1 code2 cal_done
+      sequencer_cosim
XW     vdd 0 loi_p loi_n loq_p loq_n ref_p ref_n fb out_p out_n
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset ota_en wanlock
XPA    out_p out_n code0 code1 code2 0 fb pa_model

.save v(fb) v(ref_p) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+     v(preset) v(ota_en) v(cal_done) i(vdd) v(xw.xbias.ns) v(xw.ctrl)

.control
option klu reltol=2e-3 chgtol=1e-13
tran 30p 6.2u
write loop.raw
.endc
.end
