* ----------------------------------------------------------------------------
* wanlock.spice  Wanlock analog core
* ----------------------------------------------------------------------------
.subckt wanlock VDD VSS LOI_P LOI_N LOQ_P LOQ_N REF_P REF_N FB OUT_P OUT_N
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PRESET OTA_EN

* ---------------------------------------------------------------- references
XBIAS  VDD VSS vref vcm vlob ibota ibps ibcml vpre bias

* ---------------------------------------------------------------- detector and ota
XPD    FB REF_P REF_N vcm pdp pdn VSS phase_detector
XOTA   pdp pdn ctrl ota_en ibota VDD VSS ota
XENB   OTA_EN VSS VSS VDD VDD ota_en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- storage
XARR   ctrl_array vpre SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PRESET VDD VSS storage_array

* ---------------------------------------------------------------- loop filter
* The shifter and the OTA sit on one side of this resistor and the selected
* entry on the other, so the shifter sees the OTA current times 8 kOhm at
* once. That zero, with the switch's own 3.7 kOhm, brings the slow corner's
* phase margin up without lowering Gm.
XFILT  ctrl   ctrl_array VSS sky130_fd_pr__res_high_po W=1 L=25                $ 8 kOhm

* ---------------------------------------------------------------- shifter and buffer
XPS    LOI_P LOI_N LOQ_P LOQ_N ctrl vref vlob ibps psp psn VDD VSS phase_shifter
XCML   psp psn OUT_P OUT_N ibcml VDD VSS cml_buffer

* ---------------------------------------------------------------- routes
XWIRE  ctrl vref vcm vlob pdp pdn psp psn OUT_P OUT_N FB REF_P REF_N
+      LOI_P LOI_N LOQ_P LOQ_N ota_en wire_loads
.ends
