array: write a pattern into the eight entries and read it back
* ============================================================================
* array.sp    Storage array pattern write and read-back
* ============================================================================

.param slot=200n start=100n edge=150p
.param reads='start+8*slot' period='8*slot+60n'
.param level0=0.300 level1=0.750 level2=0.364 level3=0.686
.param level4=0.429 level5=0.621 level6=0.493 level7=0.557
.csparam slot={slot}
.csparam reads={reads}
.csparam level0={level0}
.csparam level1={level1}
.csparam level2={level2}
.csparam level3={level3}
.csparam level4={level4}
.csparam level5={level5}
.csparam level6={level6}
.csparam level7={level7}

* ----------------------------------------------------------------------------
* Supplies, references and bus load
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vreference vref_source 0 0.525
rreference vref_source vref 1k
* shifter control input and OTA output
cnext ctrl 0 50f

* ----------------------------------------------------------------------------
* Bus driver
* ----------------------------------------------------------------------------
* A 1 kOhm source that is disconnected 1 ns before each select falls and
* stays off through the read phase, so the bus floats as it does when OTA_EN
* is low.

vtarget target 0 pwl(0 {level0}
+ 'start+1*slot' {level0} 'start+1*slot+1n' {level1} 'start+2*slot' {level1} 'start+2*slot+1n' {level2}
+ 'start+3*slot' {level2} 'start+3*slot+1n' {level3} 'start+4*slot' {level3} 'start+4*slot+1n' {level4}
+ 'start+5*slot' {level4} 'start+5*slot+1n' {level5} 'start+6*slot' {level5} 'start+6*slot+1n' {level6}
+ 'start+7*slot' {level6} 'start+7*slot+1n' {level7})
venable enable 0 pulse(0 1 {start} 1n 1n 118n {slot} 8)
bdriver ctrl 0 i='-1m*(v(target)-v(ctrl))*v(enable)'

* ----------------------------------------------------------------------------
* Selects and preset
* ----------------------------------------------------------------------------
* Each select has two pulses, the write in its slot of the first eight and
* the read in its slot of the last eight. Every read slot presets the bus to
* VREF for 40 ns before the entry is selected.

vsel0 sel0_source 0 pulse(0 {vdd} 'start+0*slot+2n' {edge} {edge} 119n {period} 2)
vsel1 sel1_source 0 pulse(0 {vdd} 'start+1*slot+2n' {edge} {edge} 119n {period} 2)
vsel2 sel2_source 0 pulse(0 {vdd} 'start+2*slot+2n' {edge} {edge} 119n {period} 2)
vsel3 sel3_source 0 pulse(0 {vdd} 'start+3*slot+2n' {edge} {edge} 119n {period} 2)
vsel4 sel4_source 0 pulse(0 {vdd} 'start+4*slot+2n' {edge} {edge} 119n {period} 2)
vsel5 sel5_source 0 pulse(0 {vdd} 'start+5*slot+2n' {edge} {edge} 119n {period} 2)
vsel6 sel6_source 0 pulse(0 {vdd} 'start+6*slot+2n' {edge} {edge} 119n {period} 2)
vsel7 sel7_source 0 pulse(0 {vdd} 'start+7*slot+2n' {edge} {edge} 119n {period} 2)
vpreset preset_source 0 pulse(0 {vdd} 'reads+2n' {edge} {edge} 40n {slot} 8)
rsel0 sel0_source sel0 50
rsel1 sel1_source sel1 50
rsel2 sel2_source sel2 50
rsel3 sel3_source sel3 50
rsel4 sel4_source sel4 50
rsel5 sel5_source sel5 50
rsel6 sel6_source sel6 50
rsel7 sel7_source sel7 50
rpreset preset_source preset 50

* Raised only for the capacitance run
vforce0 sel0_forced sel0 0

xarr ctrl vref sel0_forced sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset vdd 0
+    entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 storage_array

* ----------------------------------------------------------------------------
* Bus and entry capacitance
* ----------------------------------------------------------------------------
* The bus, with its next-stage load, is read at 1 MHz with every select low,
* then with entry 0 joined. The entry capacitance is the difference.

vprobe ctrl_probe 0 dc 0.525 ac 1
rprobe ctrl_probe ctrl 1e12

.control
set num_threads=1

alter rprobe resistance = 1
op
let supply = v(vdd)
set supply = $&supply
ac lin 1 1meg 1meg
let bus_farad = imag(-i(vprobe)) / (2*pi*1meg)
set bus_farad = $&bus_farad
alter vforce0 dc = $supply
op
ac lin 1 1meg 1meg
let entry_farad = imag(-i(vprobe)) / (2*pi*1meg) - $bus_farad
set entry_farad = $&entry_farad
alter vforce0 dc = 0
alter rprobe resistance = 1e12
let bus_total_ff = $bus_farad * 1e15
let entry_pf     = $entry_farad * 1e12
print bus_total_ff entry_pf

* ----------------------------------------------------------------------------
* Pattern write and read-back
* ----------------------------------------------------------------------------
* Each entry is read twice after the last write: on its own node, against
* the written level, and on the bus once it is selected again, against the
* charge shared between the preset bus and the written level.

save v(ctrl) v(entry0) v(entry1) v(entry2) v(entry3)
+ v(entry4) v(entry5) v(entry6) v(entry7)
let stop = reads + 8*slot
tran 0.1n $&stop 0 5n

let read_error_mv   = 0
let read_fail_count = 0
let share = $entry_farad / ($entry_farad + $bus_farad)
foreach entry 0 1 2 3 4 5 6 7
  let before  = reads + $entry*slot + 60n
  let after   = reads + $entry*slot + 160n
  let written = level$entry
  let entry_read = 99
  let bus_before = 99
  let bus_read   = 99
  meas tran entry_read find v(entry$entry) at=$&before
  meas tran bus_before find v(ctrl) at=$&before
  meas tran bus_read   find v(ctrl) at=$&after

  if entry_read > 10 | bus_before > 10 | bus_read > 10
    echo "array: entry $entry read found no value"
    let entry_error = 1
    let bus_error   = 1
  else
    let entry_error = abs(entry_read - written)
    let bus_error   = abs(bus_read - (share*written + (1-share)*bus_before))
  end
  echo "array: entry $entry written $&written V, node error $&entry_error V, bus error $&bus_error V"

  let worst = entry_error
  if bus_error > worst
    let worst = bus_error
  end
  if worst*1e3 > read_error_mv
    let read_error_mv = worst*1e3
  end
  if worst > 2m
    let read_fail_count = read_fail_count + 1
  end
end
print read_error_mv read_fail_count
.endc
.end
