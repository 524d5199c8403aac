* ----------------------------------------------------------------------------
* storage_edge.sp  Select and enable edge charges on the floating core
* ----------------------------------------------------------------------------
* The core as the top level wires it, the bus and CTRL floating as they do
* at every select and enable edge. SEL3 moves from sel_from to sel_to,
* OTA_EN from en_from to en_to and PRESET from pre_from to pre_to at
* edge_time, each as a fraction of VDD.
* 100 MOhm only defines the nodes at DC.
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
VSEL3P sel3_s   0 pwl(0 {sel_from*vdd} {edge_time} {sel_from*vdd} {edge_time+150p} {sel_to*vdd})
VPRE   preset_s 0 pwl(0 {pre_from*vdd} {edge_time} {pre_from*vdd} {edge_time+150p} {pre_to*vdd})
VEN    en_s     0 pwl(0 {en_from*vdd} {edge_time} {en_from*vdd} {edge_time+150p} {en_to*vdd})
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

* ---------------------------------------------------------------- bus and entry at the level
VHOLD  hold 0 {level}
RHC    hold ctrl       100meg
RHB    hold ctrl_array 100meg
.ic v(ctrl)={level} v(ctrl_array)={level} v(entry3)={level}

* ---------------------------------------------------------------- run
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
.save v(ctrl) v(ctrl_array) v(entry3) v(xbias.ns)
.tran 0.5n {edge_time+32n}

.control
run
write storage_edge.raw
.endc
