* ----------------------------------------------------------------------------
* record_sources.spice  Selects, enable and PA code of the agreement record
* ----------------------------------------------------------------------------
* Sequencer timing on a 20 ns clock, 150 ps edges through 50 ohm. Entries 3
* and 7 are preset for three cycles each, then code 3 locks for 20 cycles,
* code 7 is refreshed for 15, code 3 is revisited for 15 and code 7 is
* revisited until its enable has risen, each after a one-cycle break and two
* settle cycles. The PA code follows the select.
* STEP moves the PA phase of code 3 by -36 deg (30 deg per volt), so code 3
* locks from about 20 deg off the preset level at every corner and its
* correction lies about 38 deg from that of code 7.
.param edge = 150p

* ---------------------------------------------------------------- preset, selects, enable
VPRE   pre_s  0 pwl(0 0 45n 0 {45n+edge} {vdd} 105n {vdd} {105n+edge} 0
+      125n 0 {125n+edge} {vdd} 185n {vdd} {185n+edge} 0)
VSEL3  sel3_s 0 pwl(0 0 45n 0 {45n+edge} {vdd} 105n {vdd} {105n+edge} 0
+      205n 0 {205n+edge} {vdd} 645n {vdd} {645n+edge} 0
+      1025n 0 {1025n+edge} {vdd} 1365n {vdd} {1365n+edge} 0)
VSEL7  sel7_s 0 pwl(0 0 125n 0 {125n+edge} {vdd} 185n {vdd} {185n+edge} 0
+      665n 0 {665n+edge} {vdd} 1005n {vdd} {1005n+edge} 0
+      1385n 0 {1385n+edge} {vdd})
VEN    en_s   0 pwl(0 0 245n 0 {245n+edge} {vdd} 645n {vdd} {645n+edge} 0
+      705n 0 {705n+edge} {vdd} 1005n {vdd} {1005n+edge} 0
+      1065n 0 {1065n+edge} {vdd} 1365n {vdd} {1365n+edge} 0
+      1425n 0 {1425n+edge} {vdd})
RPRE   pre_s  preset 50
RSEL3  sel3_s sel3   50
RSEL7  sel7_s sel7   50
REN    en_s   ota_en 50

* ---------------------------------------------------------------- PA code and phase offset
VB01   b01_s  0 {vdd}
VB2    b2_s   0 pwl(0 0 665n 0 {665n+edge} {vdd} 1025n {vdd} {1025n+edge} 0
+      1385n 0 {1385n+edge} {vdd})
VSTEP  step_s 0 pwl(0 -1.2 665n -1.2 {665n+edge} 0 1025n 0 {1025n+edge} -1.2
+      1385n -1.2 {1385n+edge} 0)
RB0    b01_s  b0   50
RB1    b01_s  b1   50
RB2    b2_s   b2   50
RSTEP  step_s step 50
