Wanlock window: OTA writes one storage entry to both window ends
* ----------------------------------------------------------------------------
* window.sp  OTA output range, Gm and enable charge into one entry
* ----------------------------------------------------------------------------
.include cells/wire_loads.spice

.param drive        = 0
.param hold_ohm     = 1e12
.param hold_v       = 0.525
.param preset_on    = 1
.param enable_start = 0
.param enable_rise  = 110n
.param enable_fall  = 10u

* ---------------------------------------------------------------- supply and bias
VDD    vdd 0 {vdd}
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias
VIB    ibota ibn 0
RCML   ibcml 0 60k

* ---------------------------------------------------------------- OTA input from the detector's 1 kOhm
EINP   inp_s vcm dif 0 0.5
EINN   inn_s vcm dif 0 -0.5
VDIF   dif 0 {drive}
RINP   inp_s inp 1k
RINN   inn_s inn 1k

* ---------------------------------------------------------------- logic, 0.5 ns edges through 50 ohm
* Entry 0 is preset to VREF for 100 ns before the OTA is enabled.
VPRE   pre_s 0 pwl(0 {preset_on*vdd} 100n {preset_on*vdd} 100.5n 0)
VSEL   sel_s 0 {vdd}
VEN    en_s 0 pwl(0 {enable_start*vdd} {enable_rise} {enable_start*vdd} {enable_rise+0.5n} {vdd} {enable_fall} {vdd} {enable_fall+0.5n} 0)
RPRE   pre_s preset 50
RSEL   sel_s sel0 50
REN    en_s en_in 50
XENB   en_in 0 0 vdd vdd ota_en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- OTA, entry and next stage
XOTA   inp inn ctrl ota_en ibn vdd 0 ota
XARR   ctrl vpre sel0 0 0 0 0 0 0 0 preset vdd 0
+      entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 storage_array
XPS    loip loin loqp loqn ctrl vref vlob ibps psp psn vdd 0 phase_shifter
RLOIP  loip 0 50
RLOIN  loin 0 50
RLOQP  loqp 0 50
RLOQN  loqn 0 50
XWIRE  ctrl vref vcm vlob inp inn psp psn 0 0 0 0 0 0 0 0 0 ota_en wire_loads

* ---------------------------------------------------------------- bus hold for the charge runs
EHOLD  hold_s 0 lev 0 1
VLEV   lev 0 {hold_v}
RHOLD  hold_s hold {hold_ohm}
VBUS   ctrl hold 0

.control
save v(entry0) v(ctrl) i(vbus) i(vib) v(vref) v(vcm)
op
write window_op.raw i(vib) v(vref) v(vcm)

* writes from VREF with a full-scale input of each sign
alterparam drive = -0.12
reset
tran 0.2n 700n
write window_low.raw v(entry0)
alterparam drive = 0.12
reset
tran 0.2n 700n
write window_high.raw v(entry0)

* enable charge into a bus held at each window end, no input; the enable
* is high from 20 ns to 120 ns
alterparam drive = 0
alterparam preset_on = 0
alterparam enable_rise = 20n
alterparam enable_fall = 120n
alterparam hold_ohm = 1
alterparam hold_v = 0.30
reset
tran 0.05n 200n
write window_charge_low.raw i(vbus)
alterparam hold_v = 0.75
reset
tran 0.05n 200n
write window_charge_high.raw i(vbus)

* small-signal Gm and output resistance at the window ends and centre
alterparam enable_start = 1
alterparam hold_v = 0.30
reset
alter @vdif[acmag] = 1
ac lin 1 1k 1k
write window_gm_low.raw i(vbus)
alter @vdif[acmag] = 0
alter @vlev[acmag] = 1
ac lin 1 1k 1k
write window_rout_low.raw i(vbus)

alterparam hold_v = 0.525
reset
alter @vdif[acmag] = 1
ac lin 1 1k 1k
write window_gm_mid.raw i(vbus)
alter @vdif[acmag] = 0
alter @vlev[acmag] = 1
ac lin 1 1k 1k
write window_rout_mid.raw i(vbus)

alterparam hold_v = 0.75
reset
alter @vdif[acmag] = 1
ac lin 1 1k 1k
write window_gm_high.raw i(vbus)
alter @vdif[acmag] = 0
alter @vlev[acmag] = 1
ac lin 1 1k 1k
write window_rout_high.raw i(vbus)

* current limit at the centre, full-scale input of each sign
alterparam hold_v = 0.525
alterparam drive = 0.12
reset
op
write window_limit_up.raw i(vbus)
alterparam drive = -0.12
reset
op
write window_limit_down.raw i(vbus)
.endc
.end
