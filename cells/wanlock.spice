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
XARR   ctrl vpre SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PRESET VDD VSS storage_array

* ---------------------------------------------------------------- shifter and buffer
XPS    LOI_P LOI_N LOQ_P LOQ_N ctrl vref vlob ibps psp psn VDD VSS phase_shifter
XCML   psp psn OUT_P OUT_N ibcml VDD VSS cml_buffer

* ---------------------------------------------------------------- routes
XWIRE  ctrl vref vcm vlob pdp pdn psp psn OUT_P OUT_N FB REF_P REF_N
+      LOI_P LOI_N LOQ_P LOQ_N ota_en wire_loads
.ends
