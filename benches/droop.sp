Wanlock hold droop bench
* ============================================================================
* droop.sp    Storage array hold droop and hold step
* ============================================================================

.include benches/shifter_rig.spice

.param vlow=0.30 vhigh=0.75 edge=150p

* ----------------------------------------------------------------------------
* Bus load
* ----------------------------------------------------------------------------

* shifter control input and OTA output
cnext bus 0 50f

* ----------------------------------------------------------------------------
* Bus driver
* ----------------------------------------------------------------------------
* A 1 mS transconductor stands in for the OTA. Its enable drops 1 ns before
* each select falls, so the bus floats at every switch edge as it does when
* OTA_EN goes low.

vtarget target 0 pwl(0 {vlow} 610n {vlow} 611n {vhigh}
+ 1210n {vhigh} 1211n {vhigh} 21.4u {vhigh} 21.41u {vlow})
bdriver bus 0 i='-1m*(v(target)-v(bus))*v(enable)'
venable enable 0 pwl(0 1
+ 199n 1 199.1n 0 220.3n 0 221.3n 1 300.3n 1 301.3n 0 420.3n 0 421.3n 1 599n 1 599.1n 0
+ 620.3n 0 621.3n 1 799n 1 799.1n 0 820.3n 0 821.3n 1 900.3n 1 901.3n 0 1020.3n 0 1021.3n 1
+ 1199n 1 1199.1n 0 1220.3n 0 1221.3n 1)

* ----------------------------------------------------------------------------
* Selects
* ----------------------------------------------------------------------------
* Entry 0 is written low and entry 1 high. Each is deselected, the bus is
* driven back to the written level and left floating, and the entry is
* selected again to read the hold step. The bus then sits at the other end
* of the window while the entry is held.

vsel0 sel0_source 0 pwl(0 {vdd} 200n {vdd} '200n+edge' 0 301.5n 0 '301.5n+edge' {vdd}
+ 600n {vdd} '600n+edge' 0)
vsel1 sel1_source 0 pwl(0 0 620n 0 '620n+edge' {vdd} 800n {vdd} '800n+edge' 0
+ 901.5n 0 '901.5n+edge' {vdd} 1200n {vdd} '1200n+edge' 0)
rsel0 sel0_source sel0 50
rsel1 sel1_source sel1 50
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vpreset preset 0 0

xarr bus vpre sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset vdd 0
+    entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 storage_array

* Each held entry also leaks through its precharge sense switch, which is
* off. Its far side is held here at the bus, at the other end of the
* window. In the core it is the follower's input, which sits near ground
* between senses, so an entry there droops faster than this bench shows.
xss0 entry0 0 bus 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
xss1 entry1 0 bus 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42

.ic v(entry0)={vlow} v(entry1)={vhigh}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The hold runs with the LO off, then the shifter staircase runs with it on,
* so that the post script converts the drift by the slope at this corner.

.save v(bus) v(entry0) v(entry1)

.control
alterparam lo_amp = 0
reset
tran 0.1n 41.5u 0 20n
write droop_hold.raw
alterparam lo_amp = 0.4
reset
tran 20p 160n
write shifter_up.raw
alterparam sweep = -0.025
reset
tran 20p 160n
write shifter_down.raw
.endc
.end
