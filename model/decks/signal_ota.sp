* ----------------------------------------------------------------------------
* signal_ota.sp  OTA transconductance, limits, window and pole
* ----------------------------------------------------------------------------
* The OTA's inputs sit at VCM through the detector's 1 kOhm, and its output
* is held by a source (at VREF unless swept), so every figure is a current
* into CTRL. Runs: zero-current point and Gm, the current limits at
* +-0.12 V, the two window ends at full drive, the AC transconductance and
* the parked output branch's level at zero and full drive.
.include ROOT/cells/wire_loads.spice

* ---------------------------------------------------------------- supply and bias
VDD    vdd 0 {vdd}
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias
RPS    ibps 0 60k
RCML   ibcml 0 60k

* ---------------------------------------------------------------- input through the detector's 1 kOhm
EINP   inp_s vcm dif 0 0.5
EINN   inn_s vcm dif 0 -0.5
VDIF   dif 0 dc 0 ac 1
RINP   inp_s pdp 1k
RINN   inn_s pdn 1k

* ---------------------------------------------------------------- enable through the kit buffer
VEN    en_s 0 {vdd}
REN    en_s en_in 50
XENB   en_in 0 0 vdd vdd ota_en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- OTA, core polarity
XOTA   pdp pdn ctrl ota_en ibota vdd 0 ota
XWIRE  ctrl vref vcm vlob pdp pdn 0 0 0 0 0 0 0 0 0 0 0 ota_en wire_loads

* ---------------------------------------------------------------- output held at VREF plus VLEV
EHOLD  hold 0 lev 0 1
VLEV   lev vref 0
VOUT   ctrl hold 0

.control
option klu
save i(vout) v(pdp) v(pdn) v(ctrl) v(vref) v(vdd) v(xbias.ns) v(xota.branch)

op
write signal_ota_op.raw
let upper_start = v(vdd) - 0.35 - v(vref)
let upper_stop  = v(vdd) + 0.05 - v(vref)
let lower_start = 0 - v(vref)
let lower_stop  = 0.25 - v(vref)
set upper_start = "$&upper_start"
set upper_stop  = "$&upper_stop"
set lower_start = "$&lower_start"
set lower_stop  = "$&lower_stop"

* zero-current point and Gm
dc vdif -16m 16m 2m
write signal_ota_gm.raw

* full drive of each sign at VREF
dc vdif -0.12 0.12 0.24
write signal_ota_limit.raw

* window ends: current into CTRL near VDD, out of CTRL near ground
alter vdif dc = 0.12
dc vlev $upper_start $upper_stop 10m
write signal_ota_upper.raw
alter vdif dc = -0.12
dc vlev $lower_start $lower_stop 10m
write signal_ota_lower.raw
alter vdif dc = 0

* transconductance against frequency, taken at the pins
ac dec 20 1k 100meg
write signal_ota_ac.raw

* output branch parked on the mirror node, which carries the drive current
alter ven dc = 0
dc vdif -0.12 0.12 0.12
write signal_ota_parked.raw

.endc
