* ----------------------------------------------------------------------------
* storage_cold.sp  Levels at rest and the preset source impedance
* ----------------------------------------------------------------------------
* The core as the top level wires it, every select, PRESET and OTA_EN low,
* as at the start of every whole-loop run. A test current into VPRE gives
* the impedance that a preset meets.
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
VSEL3P sel3_s   0 0
VPRE   preset_s 0 0
VEN    en_s     0 0
RSEL3  sel3_s   sel3   50
RPRE   preset_s preset 50
REN    en_s     en_in  50
VSEL0  sel0 0 0
VSEL1  sel1 0 0
VSEL2  sel2 0 0
VSEL4  sel4 0 0
VSEL5  sel5 0 0
VSEL6  sel6 0 0
VSEL7  sel7 0 0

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
XPA    out_p out_n 0 0 0 0 pa_fb pa_model
RPA    pa_fb 0 1meg
XWIRE  ctrl vref vcm vlob pdp pdn psp psn out_p out_n fb ref_p ref_n
+      loi_p loi_n loq_p loq_n ota_en wire_loads
XSENSE entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 sense_lines

* ---------------------------------------------------------------- preset source test current
ITEST  0 vpre dc 0 ac 1

* ---------------------------------------------------------------- run
.control
save v(ctrl) v(ctrl_array) v(entry3) v(vpre) v(xbias.ns) @m.xbias.xmpt.msky130_fd_pr__pfet_01v8[id]
op
write storage_cold_op.raw
ac dec 20 1e4 1e9
write storage_cold_ac.raw v(vpre)
.endc
