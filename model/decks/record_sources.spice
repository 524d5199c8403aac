* ----------------------------------------------------------------------------
* record_sources.spice  Selects, enable and PA code of the agreement record
* ----------------------------------------------------------------------------
* Sequencer timing on a 20 ns clock, 150 ps edges through 50 ohm. Entries 3
* and 7 are preset for three cycles each, then code 3 locks for 20 cycles,
* code 7 is refreshed for 15, code 3 is revisited for 15 and code 7 is
* revisited until its enable has risen. Each visit follows a one-cycle
* break, two cycles of precharge with its entry sensed, one release cycle
* and two settle cycles. The PA code moves as the precharge starts.
* STEP moves the PA phase of code 3 by -36 deg (30 deg per volt), so code 3
* locks from about 20 deg off the preset level at every corner and its
* correction lies about 38 deg from that of code 7.
.param edge = 150p

* ---------------------------------------------------------------- preset, selects, enable
VPRE   pre_s  0 pwl(0 0 45n 0 {45n+edge} {vdd} 105n {vdd} {105n+edge} 0
+      125n 0 {125n+edge} {vdd} 185n {vdd} {185n+edge} 0)
VSEL3  sel3_s 0 pwl(0 0 45n 0 {45n+edge} {vdd} 105n {vdd} {105n+edge} 0
+      265n 0 {265n+edge} {vdd} 705n {vdd} {705n+edge} 0
+      1205n 0 {1205n+edge} {vdd} 1545n {vdd} {1545n+edge} 0)
VSEL7  sel7_s 0 pwl(0 0 125n 0 {125n+edge} {vdd} 185n {vdd} {185n+edge} 0
+      785n 0 {785n+edge} {vdd} 1125n {vdd} {1125n+edge} 0
+      1625n 0 {1625n+edge} {vdd})
VEN    en_s   0 pwl(0 0 305n 0 {305n+edge} {vdd} 705n {vdd} {705n+edge} 0
+      825n 0 {825n+edge} {vdd} 1125n {vdd} {1125n+edge} 0
+      1245n 0 {1245n+edge} {vdd} 1545n {vdd} {1545n+edge} 0
+      1665n 0 {1665n+edge} {vdd})
RPRE   pre_s  preset 50
RSEL3  sel3_s sel3   50
RSEL7  sel7_s sel7   50
REN    en_s   ota_en 50

* ---------------------------------------------------------------- sense and precharge
VSNS3  sns3_s 0 pwl(0 0 205n 0 {205n+edge} {vdd} 245n {vdd} {245n+edge} 0
+      1145n 0 {1145n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
VSNS7  sns7_s 0 pwl(0 0 725n 0 {725n+edge} {vdd} 765n {vdd} {765n+edge} 0
+      1565n 0 {1565n+edge} {vdd} 1605n {vdd} {1605n+edge} 0)
VPCH   pch_s  0 pwl(0 0 205n 0 {205n+edge} {vdd} 245n {vdd} {245n+edge} 0
+      725n 0 {725n+edge} {vdd} 765n {vdd} {765n+edge} 0
+      1145n 0 {1145n+edge} {vdd} 1185n {vdd} {1185n+edge} 0
+      1565n 0 {1565n+edge} {vdd} 1605n {vdd} {1605n+edge} 0)
RSNS3  sns3_s sense3    50
RSNS7  sns7_s sense7    50
RPCH   pch_s  precharge 50

* ---------------------------------------------------------------- PA code and phase offset
VB01   b01_s  0 {vdd}
VB2    b2_s   0 pwl(0 0 725n 0 {725n+edge} {vdd} 1145n {vdd} {1145n+edge} 0
+      1565n 0 {1565n+edge} {vdd})
VSTEP  step_s 0 pwl(0 -1.2 725n -1.2 {725n+edge} 0 1145n 0 {1145n+edge} -1.2
+      1565n -1.2 {1565n+edge} 0)
RB0    b01_s  b0   50
RB1    b01_s  b1   50
RB2    b2_s   b2   50
RSTEP  step_s step 50
