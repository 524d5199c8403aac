* ----------------------------------------------------------------------------
* storage_ac.sp  Bus, filter, entry and preset admittances
* ----------------------------------------------------------------------------
.include ROOT/benches/pa_model.spice
.include ROOT/cells/wire_loads.spice

* ---------------------------------------------------------------- supply and bias
VDD    vdd 0 {vdd}
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias

* ---------------------------------------------------------------- detector inputs at their DC levels
VFB    fb_s 0 0
RFB    fb_s fb_c 50
CFB    fb_c fb 100p
VREFP  refp_s 0 {vdd/2}
VREFN  refn_s 0 {vdd/2}
RREFP  refp_s ref_p 50
RREFN  refn_s ref_n 50

* ---------------------------------------------------------------- LO inputs at their DC levels
RLOIP  loi_p 0 50
RLOIN  loi_n 0 50
RLOQP  loq_p 0 50
RLOQN  loq_n 0 50

* ---------------------------------------------------------------- logic through 50 ohm
* The select, preset and enable states are switched from .control through
* the 0/1 sources, so the levels follow the corner's supply.
VSEL3ON   sel3_on   0 0
VPRESETON preset_on 0 0
BSEL3  sel3_s   0 V = {vdd} * v(sel3_on)
BPRE   preset_s 0 V = {vdd} * v(preset_on)
VEN    en_s     0 {vdd}
RSEL3  sel3_s   sel3   50
RPRE   preset_s preset 50
REN    en_s     en_in  50
RSEL0  sel0 0 50
RSEL1  sel1 0 50
RSEL2  sel2 0 50
RSEL4  sel4 0 50
RSEL5  sel5 0 50
RSEL6  sel6 0 50
RSEL7  sel7 0 50

* ---------------------------------------------------------------- core, as wired in the top level
XPD    fb ref_p ref_n vcm pdp pdn 0 phase_detector
XOTA   pdp pdn ctrl ota_en ibota vdd 0 ota
XENB   en_in 0 0 vdd vdd ota_en sky130_fd_sc_hd__buf_2
XARR   ctrl_array vpre sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset vdd 0
+      entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 storage_array
XPRE   entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7
+      0 0 0 0 0 0 0 0 0 ctrl ibota vdd 0 precharge
XFILT  ctrl ctrl_array 0 sky130_fd_pr__res_high_po W=1 L=25
XCSM   ctrl 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XPS    loi_p loi_n loq_p loq_n ctrl vref vlob ibps psp psn vdd 0 phase_shifter
XCML   psp psn out_p out_n ibcml vdd 0 cml_buffer
XPA    out_p out_n 0 0 0 0 pa_fb pa_model                  $ input load only, not fed back
RPA    pa_fb 0 1meg
XWIRE  ctrl vref vcm vlob pdp pdn psp psn out_p out_n fb ref_p ref_n
+      loi_p loi_n loq_p loq_n ota_en wire_loads
XSENSE entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 sense_lines

* ---------------------------------------------------------------- both ends of the filter held
VLEVEL level 0 {level_low}
VCTRL  ctrl       level dc 0 ac 0
VBUS   ctrl_array level dc 0 ac 0

.control
save v(vref) v(vpre) v(vdd) v(xbias.ns) i(vctrl) i(vbus)
op
write storage_op.raw v(vref) v(vpre) v(xbias.ns)
let level_mid = v(vref)
let level_pre = v(vpre)
set mid = $&level_mid
set pre = $&level_pre
let supply = v(vdd)
set vdd_level = "$&supply"

* ctrl driven, array side held at VREF
alter vlevel dc = $mid
alter @vctrl[acmag] = 1
ac dec 10 1e5 1e9
write storage_ctrl.raw v(vpre) i(vctrl) i(vbus)

* ctrl again with the OTA disabled, as between two entries
alter ven dc = 0
ac dec 10 1e5 1e9
write storage_ctrl_off.raw v(vpre) i(vctrl) i(vbus)
alter ven dc = $vdd_level
alter @vctrl[acmag] = 0
alter @vbus[acmag] = 1

* bus alone and with entry 3, at the three levels
alter vlevel dc = level_low
ac dec 10 1e5 1e9
write storage_bus_low.raw v(vpre) i(vctrl) i(vbus)
alter vsel3on dc = 1
ac dec 10 1e5 1e9
write storage_entry_low.raw v(vpre) i(vctrl) i(vbus)
alter vsel3on dc = 0

alter vlevel dc = $mid
ac dec 10 1e5 1e9
write storage_bus_mid.raw v(vpre) i(vctrl) i(vbus)
alter vsel3on dc = 1
ac dec 10 1e5 1e9
write storage_entry_mid.raw v(vpre) i(vctrl) i(vbus)
alter vsel3on dc = 0

alter vlevel dc = level_high
ac dec 10 1e5 1e9
write storage_bus_high.raw v(vpre) i(vctrl) i(vbus)
alter vsel3on dc = 1
ac dec 10 1e5 1e9
write storage_entry_high.raw v(vpre) i(vctrl) i(vbus)
alter vsel3on dc = 0

* preset path, bus at the preset level so that no DC flows into VPRE
alter vlevel dc = $pre
ac dec 10 1e5 1e9
write storage_bus_pre.raw v(vpre) i(vctrl) i(vbus)
alter vpreseton dc = 1
ac dec 10 1e5 1e9
write storage_preset.raw v(vpre) i(vctrl) i(vbus)
.endc
