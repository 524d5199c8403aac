* ----------------------------------------------------------------------------
* wire_loads.spice  Estimated route loads between the blocks
* ----------------------------------------------------------------------------
* Ideal capacitors on purpose: these are estimates, deleted block by block
* once extraction gives the real ones. About 0.1 fF/um of route plus the
* far-end pins.
.subckt wire_loads CTRL VREF VCM VLOB PDP PDN PSP PSN OUT_P OUT_N FB REF_P REF_N
+ LOI_P LOI_N LOQ_P LOQ_N OTA_EN

* ---------------------------------------------------------------- storage array and ota
CCTRL  CTRL  0  15f     $ array end to the loop filter, ota and shifter, 100 um
CVREF  VREF  0  30f

* ---------------------------------------------------------------- detector
CPDP   PDP   0  10f
CPDN   PDN   0  10f
CFB    FB    0  25f     $ pad to detector, 200 um
CVCM   VCM   0  20f
CREFP  REF_P 0  25f
CREFN  REF_N 0  25f

* ---------------------------------------------------------------- shifter and buffer
CPSP   PSP   0  15f
CPSN   PSN   0  15f
COUTP  OUT_P 0  30f     $ buffer to the PA, 300 um
COUTN  OUT_N 0  30f
CLOIP  LOI_P 0  20f
CLOIN  LOI_N 0  20f
CLOQP  LOQ_P 0  20f
CLOQN  LOQ_N 0  20f
CVLOB  VLOB  0  10f
CEN    OTA_EN 0 10f
.ends

* ----------------------------------------------------------------------------
* Sense lines from the entries to the precharge follower
* ----------------------------------------------------------------------------
* Each line runs from its entry along the row to the follower at the array
* end. The row is about 260 um long, so every line is taken at its longest.
.subckt sense_lines ENTRY0 ENTRY1 ENTRY2 ENTRY3 ENTRY4 ENTRY5 ENTRY6 ENTRY7
CSL0   ENTRY0 0  26f
CSL1   ENTRY1 0  26f
CSL2   ENTRY2 0  26f
CSL3   ENTRY3 0  26f
CSL4   ENTRY4 0  26f
CSL5   ENTRY5 0  26f
CSL6   ENTRY6 0  26f
CSL7   ENTRY7 0  26f
.ends
