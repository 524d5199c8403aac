Wanlock precharge: follower step response and bus precharge between entries
* ----------------------------------------------------------------------------
* precharge.sp  Precharge follower at its real load
* ----------------------------------------------------------------------------
.include cells/wire_loads.spice

.param level    = 0.525
.param step_on  = 1
.param first_v  = 0.30
.param second_v = 0.75
.param stepping = 1

* ---------------------------------------------------------------- supply and bias
VDD    vdd 0 {vdd}
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias
RCML   ibcml 0 60k

* ---------------------------------------------------------------- logic, 0.5 ns edges through 50 ohm
* Step runs: entry 3 is sensed and the bus driven throughout. Precharge
* runs follow the sequencer: entry 0 is precharged, released and selected,
* then one break cycle, two precharge cycles sensing entry 7, one release
* cycle, and entry 7 is selected from 180 ns. The first visit leaves the
* sense node where a real code change finds it.
VSEL0  sel0_s 0 pwl(0 0 60n 0 60.5n {(1 - stepping) * vdd} 100n {(1 - stepping) * vdd} 100.5n 0)
VSEL7  sel7_s 0 pwl(0 0 180n 0 180.5n {(1 - stepping) * vdd})
VSNS0  sns0_s 0 pwl(0 {(1 - stepping) * vdd} 40n {(1 - stepping) * vdd} 40.5n 0)
VSNS3  sns3_s 0 {stepping * vdd}
VSNS7  sns7_s 0 pwl(0 0 120n 0 120.5n {(1 - stepping) * vdd} 160n {(1 - stepping) * vdd} 160.5n 0)
VPCH   pch_s  0 pwl(0 {vdd} 40n {vdd} 40.5n {stepping * vdd} 120n {stepping * vdd}
+                   120.5n {vdd} 160n {vdd} 160.5n {stepping * vdd})
RSEL0  sel0_s sel0 50
RSEL7  sel7_s sel7 50
RSNS0  sns0_s sense0 50
RSNS3  sns3_s sense3 50
RSNS7  sns7_s sense7 50
RPCH   pch_s  precharge 50

* ---------------------------------------------------------------- entry 3 driven for the step runs
* 10 mV up at 100 ns and back at 200 ns, so the follower sees a clean
* input step. The source is cut off in the precharge runs.
VE3    e3_s 0 pwl(0 {level} 100n {level} 100.2n {level + step_on * 10m} 200n {level + step_on * 10m} 200.2n {level})
RE3    e3_s entry3 {1 + (1 - stepping) * 1e12}

* ---------------------------------------------------------------- follower, array and next stages as in the core
XPRE   entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7
+      sense0 0 0 sense3 0 0 0 sense7 precharge ctrl ibota vdd 0 precharge
XARR   bus vpre sel0 0 0 0 0 0 0 sel7 0 vdd 0
+      entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 storage_array
XOTA   vcm vcm ctrl 0 ibota vdd 0 ota
XFILT  ctrl bus 0 sky130_fd_pr__res_high_po W=1 L=25
XCSM   ctrl 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XPS    loip loin loqp loqn ctrl vref vlob ibps psp psn vdd 0 phase_shifter
RLOIP  loip 0 50
RLOIN  loin 0 50
RLOQP  loqp 0 50
RLOQN  loqn 0 50
XWIRE  ctrl vref vcm vlob 0 0 psp psn 0 0 0 0 0 loip loin loqp loqn 0 wire_loads
XSENSE entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 sense_lines

.ic v(entry0)={first_v} v(entry7)={second_v} v(bus)={first_v} v(ctrl)={first_v}

.control
option klu
save v(bus) v(ctrl) v(entry0) v(entry3) v(entry7) v(xbias.ns)

* input steps at both window ends
alterparam level = 0.30
reset
tran 0.1n 300n
write precharge_step_low.raw v(ctrl) v(xbias.ns)
alterparam level = 0.75
reset
tran 0.1n 300n
write precharge_step_high.raw v(ctrl) v(xbias.ns)

* entry 7 after entry 0, across the whole window each way
alterparam stepping = 0
alterparam first_v = 0.30
alterparam second_v = 0.75
reset
tran 50p 300n
write precharge_rise.raw v(bus) v(ctrl) v(entry0) v(entry7) v(xbias.ns)
alterparam first_v = 0.75
alterparam second_v = 0.30
reset
tran 50p 300n
write precharge_fall.raw v(bus) v(ctrl) v(entry0) v(entry7) v(xbias.ns)
.endc
.end
