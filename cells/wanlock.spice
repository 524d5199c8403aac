* ----------------------------------------------------------------------------
* wanlock.spice  Wanlock analog core
* ----------------------------------------------------------------------------
.subckt wanlock VDD VSS LOI_P LOI_N LOQ_P LOQ_N REF_P REF_N FB OUT_P OUT_N
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PRESET OTA_EN
+ SENSE0 SENSE1 SENSE2 SENSE3 SENSE4 SENSE5 SENSE6 SENSE7 PRECHARGE

* ---------------------------------------------------------------- references
XBIAS  VDD VSS vref vcm vlob ibota ibps ibcml vpre bias

* ---------------------------------------------------------------- detector and ota
XPD    FB REF_P REF_N vcm pdp pdn VSS phase_detector
XOTA   pdp pdn ctrl ota_en ibota VDD VSS ota
XENB   OTA_EN VSS VSS VDD VDD ota_en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- storage
XARR   ctrl_array vpre SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PRESET VDD VSS
+      entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 storage_array

* ---------------------------------------------------------------- bus precharge
* Drives CTRL, and the bus behind the loop filter, to the next entry's level
* while every select is open, so the select shares nothing of the previous
* code's correction into it. It drives the shifter's side so that the phase
* follows at the follower's own speed.
XPRE   entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7
+      SENSE0 SENSE1 SENSE2 SENSE3 SENSE4 SENSE5 SENSE6 SENSE7 PRECHARGE
+      ctrl ibota VDD VSS precharge

* ---------------------------------------------------------------- loop filter
* The shifter and the OTA sit on one side of this resistor and the selected
* entry on the other, so the shifter sees the OTA current times 8 kOhm at
* once. That zero, with the switch's own 3.7 kOhm, brings the slow corner's
* phase margin up without lowering Gm.
XFILT  ctrl   ctrl_array VSS sky130_fd_pr__res_high_po W=1 L=25                $ 8 kOhm
* The select edge pulls the bus for about a nanosecond while its switch
* fills its channel. This capacitor and the filter resistor smooth that
* before the shifter, at 60 MHz, far above the loop's crossover.
XCSM   ctrl   VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1                    $ 0.2 pF

* ---------------------------------------------------------------- shifter and buffer
XPS    LOI_P LOI_N LOQ_P LOQ_N ctrl vref vlob ibps psp psn VDD VSS phase_shifter
XCML   psp psn OUT_P OUT_N ibcml VDD VSS cml_buffer

* ---------------------------------------------------------------- routes
XWIRE  ctrl vref vcm vlob pdp pdn psp psn OUT_P OUT_N FB REF_P REF_N
+      LOI_P LOI_N LOQ_P LOQ_N ota_en wire_loads
XSENSE entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 sense_lines
.ends
