Wanlock follower: VCM and preset-level followers, current-step response
* ----------------------------------------------------------------------------
* follower.sp  Current-step response of the VCM and VPRE followers
* ----------------------------------------------------------------------------
.include cells/wire_loads.spice

.param fc         = 0.9g
.param fb_amp     = 0.474              $ code 7 feedback, the largest kick
.param lag        = 90
.param ramp       = 40n
.param edge       = 200p
.param carrier_on = 1
.param preset_on  = 1
.param step_on    = 1
.param cm_step    = 3u
.param pre_step   = 2.5u

* ---------------------------------------------------------------- supply and bias
VDD    vdd 0 {vdd}
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias
VIB    ibota ibn 0
RCML   ibcml 0 60k

* ---------------------------------------------------------------- reference LO and feedback at lock
* With the carrier off REF_P rests high and REF_N low, one of the
* detector's two static states.
BREFP  refp_s 0 V = {vdd/2} * (1 + {carrier_on} * min(time / {ramp}, 1) * cos(2 * pi * {fc} * time) + {1 - carrier_on})
BREFN  refn_s 0 V = {vdd/2} * (1 - {carrier_on} * min(time / {ramp}, 1) * cos(2 * pi * {fc} * time) - {1 - carrier_on})
RREFP  refp_s ref_p 50
RREFN  refn_s ref_n 50
BFB    fb_s 0 V = {carrier_on * fb_amp} * min(time / {ramp}, 1) * cos(2 * pi * {fc} * time - {lag} * pi / 180)
RFB    fb_s fb_c 50
CFB    fb_c fb 100p

* ---------------------------------------------------------------- logic, entry 0 joined to VPRE in the preset state
VPRE   pre_s 0 {preset_on*vdd}
VSEL   sel_s 0 {preset_on*vdd}
RPRE   pre_s preset 50
RSEL   sel_s sel0 50

* ---------------------------------------------------------------- next stages as in the core
XPD    fb ref_p ref_n vcm pdp pdn 0 phase_detector
XOTA   pdp pdn ctrl ota_en ibn vdd 0 ota
VEN    ota_en 0 0
XARR   ctrl vpre sel0 0 0 0 0 0 0 0 preset vdd 0
+      entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 storage_array
XPS    loip loin loqp loqn ctrl vref vlob ibps psp psn vdd 0 phase_shifter
RLOIP  loip 0 50
RLOIN  loin 0 50
RLOQP  loqp 0 50
RLOQN  loqn 0 50
XWIRE  ctrl vref vcm vlob pdp pdn psp psn 0 0 fb ref_p ref_n loip loin loqp loqn ota_en wire_loads

* ---------------------------------------------------------------- current steps
* Each follower closes its loop inside the bias cell (output tied to the gate
* of XMP2 or XMP6), so no probe can break it from here. A small current step
* at each output, at its real load, stands in for the loop gain.
* VCM steps up at 200 ns and back at 500 ns, VPRE at 800 ns and 1100 ns.
* The post script subtracts a run with the steps off, which removes the
* carrier ripple and the slow charging of the board's FB capacitor.
ISCM   0 vcm  pwl(0 0 200n 0 {200n+edge} {step_on*cm_step} 500n {step_on*cm_step} {500n+edge} 0)
ISPRE  0 vpre pwl(0 0 800n 0 {800n+edge} {step_on*pre_step} 1100n {step_on*pre_step} {1100n+edge} 0)

.control
save v(vcm) v(vpre) i(vib) v(vref)
op
write follower_op.raw i(vib) v(vref) v(vcm) v(vpre)

* carrier on, VCM only: the run ends before the VPRE steps
alterparam step_on = 0
reset
tran 100p 810n
write follower_ref_carrier.raw v(vcm) v(vpre)
alterparam step_on = 1
reset
tran 100p 810n
write follower_step_carrier.raw v(vcm) v(vpre)

* carrier off, entry 0 joined to VPRE through the preset switch
alterparam carrier_on = 0
alterparam step_on = 0
reset
tran 0.5n 1.41u
write follower_ref_preset.raw v(vcm) v(vpre)
alterparam step_on = 1
reset
tran 0.5n 1.41u
write follower_step_preset.raw v(vcm) v(vpre)

* carrier off, every switch open
alterparam preset_on = 0
alterparam step_on = 0
reset
tran 0.5n 1.41u
write follower_ref_idle.raw v(vcm) v(vpre)
alterparam step_on = 1
reset
tran 0.5n 1.41u
write follower_step_idle.raw v(vcm) v(vpre)
.endc
.end
