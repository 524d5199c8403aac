* ----------------------------------------------------------------------------
* signal_detector.sp  Detector output against phase error and FB amplitude
* ----------------------------------------------------------------------------
* Measures the detector's differential output (pdp - pdn) against the phase
* error at three FB amplitudes, and its hold pole. The detector and the OTA
* are wired as in the core, with the OTA output held at VREF. FB comes from
* a 50 ohm source through the PA model's 100 pF and lags REF_P by a quarter
* cycle plus the set phase error. The measurement writes the set phase and
* the source amplitude into the two PWL sources, the stop time, and the
* supply and REF lines of the stimulus (its clock edges are left out, since
* every breakpoint is a chance for a timestep failure).
.include ROOT/cells/wire_loads.spice

* ---------------------------------------------------------------- supply and REF
@stimulus@

* ---------------------------------------------------------------- bias
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias
RPS    ibps 0 60k
RCML   ibcml 0 60k

* ---------------------------------------------------------------- feedback
* The amplitude opens from zero, so the operating point leaves no charge
* on the 100 pF that would then drain through the detector's 20 kOhm.
VSET   phase_set 0 pwl(@phase@)
VAMP   amplitude_set 0 pwl(@amplitude@)
BFB    fb_s 0 V = V(amplitude_set) * sin(2 * pi * {fc} * time + ({ref_phase} - 90 + V(phase_set)) * pi / 180)
RFB    fb_s fb_c 50
CFB    fb_c fb 100p

* ---------------------------------------------------------------- detector and OTA, as in the core
XPD    fb ref_p ref_n vcm pdp pdn 0 phase_detector
XOTA   pdp pdn ctrl ota_en ibota vdd 0 ota
XENB   vdd 0 0 vdd vdd ota_en sky130_fd_sc_hd__buf_2
XWIRE  ctrl vref vcm vlob pdp pdn 0 0 0 0 fb ref_p ref_n 0 0 0 0 ota_en wire_loads

* ---------------------------------------------------------------- output held at VREF
EHOLD  hold 0 vref 0 1
VOUT   ctrl hold 0

* ---------------------------------------------------------------- run
* The step limit is 49 ps because one that divides a plateau (50 ps divides
* nine carrier cycles, 10 ns) can land a rounding error short of a
* breakpoint and then fail there with a timestep too small.
.control
option klu
save v(fb) v(ref_p) v(pdp) v(pdn) v(vref) v(xbias.ns)
tran 49p @stop@
write signal_detector.raw
.endc
