Wanlock offset: detector and OTA null phase at 200 mV feedback
* ----------------------------------------------------------------------------
* offset.sp  Detector and OTA null phase at 200 mV feedback
* ----------------------------------------------------------------------------
.include cells/wire_loads.spice
.include cells/bias.spice
.include cells/phase_detector.spice

.param fc     = 0.9g
.param fb_amp = 0.203                  $ 200 mV at the FB pin
.param ramp   = 40n
.param lag    = 86

* ---------------------------------------------------------------- supply and bias
VDD    vdd 0 {vdd}
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias
VIB    ibota ibn 0
RPS    ibps 0 60k
RCML   ibcml 0 60k

* ---------------------------------------------------------------- reference LO, rail to rail
* Both LO and feedback open over the first 40 ns, so the detector's common
* mode settles with them and the OTA starts from its own operating point.
BREFP  refp_s 0 V = {vdd/2} * (1 + min(time / {ramp}, 1) * cos(2 * pi * {fc} * time))
BREFN  refn_s 0 V = {vdd/2} * (1 - min(time / {ramp}, 1) * cos(2 * pi * {fc} * time))
RREFP  refp_s ref_p 50
RREFN  refn_s ref_n 50

* ---------------------------------------------------------------- feedback, lagging REF_P by lag
BFB    fb_s 0 V = {fb_amp} * min(time / {ramp}, 1) * cos(2 * pi * {fc} * time - {lag} * pi / 180)
RFB    fb_s fb_c 50
CFB    fb_c fb 100p

* ---------------------------------------------------------------- detector and OTA, as in the core
XPD    fb ref_p ref_n vcm pdp pdn 0 phase_detector
XOTA   pdp pdn out vdd ibn vdd 0 ota
XWIRE  0 vref vcm 0 pdp pdn 0 0 0 0 fb ref_p ref_n 0 0 0 0 0 wire_loads

* ---------------------------------------------------------------- output held at VREF
EHOLD  hold 0 vref 0 1
VOUT   out hold 0

.control
save v(fb) v(ref_p) v(pdp) v(pdn) i(vout) i(vib) v(vref) v(vcm)
op
write offset_op.raw i(vib) v(vref) v(vcm)

* Two points 4 deg either side of quadrature. The OTA mirror pole takes
* about 200 ns to settle at slow, which sets the length of each run.
alterparam lag = 86
reset
tran 50p 250n
write offset_early.raw v(fb) v(ref_p) v(pdp) v(pdn) i(vout)

alterparam lag = 94
reset
tran 50p 250n
write offset_late.raw v(fb) v(ref_p) v(pdp) v(pdn) i(vout)
.endc
.end
