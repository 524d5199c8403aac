* ----------------------------------------------------------------------------
* shifter_rig.spice  Shifter, buffer and PA load on a control staircase
* ----------------------------------------------------------------------------
.include benches/pa_model.spice
.include cells/wire_loads.spice
.include cells/bias.spice
.include cells/phase_shifter.spice
.include cells/cml_buffer.spice

.param fc      = 0.9g
.param preroll = 40n
.param dwell   = 12n
.param rise    = 0.2n
.param lo_amp  = 0.4

* ---------------------------------------------------------------- supply and bias
VDD    vdd 0 {vdd}
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias
XDOTA  ibota ibota 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
VMPS   ibps ibps_in 0
VMCML  ibcml ibcml_in 0

* ---------------------------------------------------------------- quadrature LO, 0.4 V peak
VLOIP  loip_s 0 sin(0 {lo_amp} {fc} 0 0 90)
VLOIN  loin_s 0 sin(0 {lo_amp} {fc} 0 0 270)
VLOQP  loqp_s 0 sin(0 {lo_amp} {fc} 0 0 0)
VLOQN  loqn_s 0 sin(0 {lo_amp} {fc} 0 0 180)
RLOIP  loip_s loi_p 50
RLOIN  loin_s loi_n 50
RLOQP  loqp_s loq_p 50
RLOQN  loqn_s loq_n 50

* ---------------------------------------------------------------- control staircase
* Two runs step CTRL outwards from the centre (up to 0.75 V, then down to
* 0.30 V), because a control branch that starts from almost no current is
* slow to turn on. The preroll lets the LO coupling capacitors shed the
* charge that the operating point gives them at the sources' time-zero
* values. The post script finds the plateaus from ctrl_s.
.param sweep   = 0.025
VCTRL  ctrl_s 0 pwl(0 0.525
+      {preroll+1*dwell} {0.525+0*sweep} {preroll+1*dwell+rise} {0.525+1*sweep}
+      {preroll+2*dwell} {0.525+1*sweep} {preroll+2*dwell+rise} {0.525+2*sweep}
+      {preroll+3*dwell} {0.525+2*sweep} {preroll+3*dwell+rise} {0.525+3*sweep}
+      {preroll+4*dwell} {0.525+3*sweep} {preroll+4*dwell+rise} {0.525+4*sweep}
+      {preroll+5*dwell} {0.525+4*sweep} {preroll+5*dwell+rise} {0.525+5*sweep}
+      {preroll+6*dwell} {0.525+5*sweep} {preroll+6*dwell+rise} {0.525+6*sweep}
+      {preroll+7*dwell} {0.525+6*sweep} {preroll+7*dwell+rise} {0.525+7*sweep}
+      {preroll+8*dwell} {0.525+7*sweep} {preroll+8*dwell+rise} {0.525+8*sweep}
+      {preroll+9*dwell} {0.525+8*sweep} {preroll+9*dwell+rise} {0.525+9*sweep})
RCTRL  ctrl_s ctrl 4k

* ---------------------------------------------------------------- shifter, buffer, PA
XPS    loi_p loi_n loq_p loq_n ctrl vref vlob ibps_in psp psn vdd 0 phase_shifter
XCML   psp psn out_p out_n ibcml_in vdd 0 cml_buffer
XPA    out_p out_n 0 0 0 0 fb pa_model
RFB    fb 0 1meg
XWIRE  ctrl vref vcm vlob 0 0 psp psn out_p out_n 0 0 0
+      loi_p loi_n loq_p loq_n 0 wire_loads

* ---------------------------------------------------------------- saved
.save v(out_p) v(out_n) v(loip_s) v(ctrl_s) v(vref) v(xbias.ns) i(vmps) i(vmcml)
.save @m.xps.xmqa.msky130_fd_pr__nfet_01v8[vds]       @m.xps.xmqa.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xps.xmqb.msky130_fd_pr__nfet_01v8[vds]       @m.xps.xmqb.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xps.xmti.msky130_fd_pr__nfet_01v8[vds]       @m.xps.xmti.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xps.xmct.msky130_fd_pr__nfet_01v8[vds]       @m.xps.xmct.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xps.xmic.msky130_fd_pr__nfet_01v8[vds]       @m.xps.xmic.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xps.xmfs1.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xps.xmfs1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xps.xmfs2.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xps.xmfs2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xps.xmpm1.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xps.xmpm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xps.xmpm2.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xps.xmpm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xps.xmpim.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xps.xmpim.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcml.xmt.msky130_fd_pr__nfet_01v8[vds]       @m.xcml.xmt.msky130_fd_pr__nfet_01v8[vdsat]

