* ----------------------------------------------------------------------------
* signal_shifter.sp  Phase error and FB amplitude against CTRL at code 7
* ----------------------------------------------------------------------------
* Measures the phase error and the FB amplitude against CTRL, and the
* control pole, through the shifter, the CML buffer and the bench PA at
* code 7. The detector (and the OTA behind it, output held at VREF) loads FB
* as in the core. CTRL comes through 4 kOhm from a staircase that the
* measurement writes into VCTRL, with the stop time and the supply and REF
* lines of the stimulus.
.include ROOT/benches/pa_model.spice
.include ROOT/cells/wire_loads.spice

* ---------------------------------------------------------------- supply and REF
@stimulus@

* ---------------------------------------------------------------- quadrature LO, 0.4 V peak
* The stimulus LO, opened over 2 ns. The shifter's coupling capacitors then
* start at their working charge. The stimulus sources themselves would
* leave them an operating point off by the LO's time-zero values, which
* takes tens of nanoseconds to drain.
BIP    lo_ip_s 0 V =  0.4 * min(time / 2n, 1) * cos(2 * pi * {fc} * time)
BIN    lo_in_s 0 V = -0.4 * min(time / 2n, 1) * cos(2 * pi * {fc} * time)
BQP    lo_qp_s 0 V =  0.4 * min(time / 2n, 1) * sin(2 * pi * {fc} * time)
BQN    lo_qn_s 0 V = -0.4 * min(time / 2n, 1) * sin(2 * pi * {fc} * time)
RIP    lo_ip_s lo_ip 50
RIN    lo_in_s lo_in 50
RQP    lo_qp_s lo_qp 50
RQN    lo_qn_s lo_qn 50

* ---------------------------------------------------------------- control staircase
VCTRL  ctrl_s 0 pwl(@control@)
RCTRL  ctrl_s ctrl 4k

* ---------------------------------------------------------------- bias, detector and OTA
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias
XPD    fb ref_p ref_n vcm pdp pdn 0 phase_detector
XOTA   pdp pdn hold ota_en ibota vdd 0 ota
XENB   vdd 0 0 vdd vdd ota_en sky130_fd_sc_hd__buf_2
EHOLD  hold 0 vref 0 1

* ---------------------------------------------------------------- shifter, buffer, PA at code 7
XPS    lo_ip lo_in lo_qp lo_qn ctrl vref vlob ibps psp psn vdd 0 phase_shifter
XCML   psp psn out_p out_n ibcml vdd 0 cml_buffer
XPA    out_p out_n vdd vdd vdd 0 fb pa_model
XWIRE  ctrl vref vcm vlob pdp pdn psp psn out_p out_n fb ref_p ref_n
+      lo_ip lo_in lo_qp lo_qn ota_en wire_loads

* ---------------------------------------------------------------- run
* 40 ps, the step of the model bench's transistor record, because the
* phase through the PA model moves with the time step (about 0.07 deg per
* ps). No plateau is a whole multiple of nine carrier cycles (250 steps),
* which keeps clear of the timestep failure described in
* signal_detector.sp.
.control
option klu
save v(fb) v(ref_p) v(ctrl) v(vref) v(xbias.ns)
tran 40p @stop@
write signal_shifter.raw
.endc
