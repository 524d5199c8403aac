* ----------------------------------------------------------------------------
* phase_shifter.spice  Gilbert-cell vector-sum phase shifter
* ----------------------------------------------------------------------------
.subckt phase_shifter LOI_P LOI_N LOQ_P LOQ_N CTRL VREF VLOB IBN OUTP OUTN VDD VSS
* Rising CTRL moves current into the Q pair that adds in phase with the I
* cell, so the output phase lags further behind LOI as CTRL rises (LOQ
* lagging LOI by 90 degrees).

* ---------------------------------------------------------------- bias
XMB0  IBN   IBN   VSS   VSS  sky130_fd_pr__nfet_01v8     W=16  L=4    AD=4.64  AS=4.64  PD=32.58  PS=32.58  $ 10 uA reference, long like the control tail
XMIC  di    IBN   VSS   VSS  sky130_fd_pr__nfet_01v8     W=32  L=4    AD=9.28  AS=9.28  PD=64.58  PS=64.58  $ 20 uA for the I cell

* ---------------------------------------------------------------- level shift
* PMOS followers in their own wells lift CTRL and VREF by one V_SG, so an
* NMOS pair can steer over the whole write window at 1.62 V.
XMFS1 sc    di    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=8   L=0.5  AD=2.32  AS=2.32  PD=16.58  PS=16.58  $ 10 uA, short and wide for headroom at the window top
XMFS2 sr    di    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=8   L=0.5  AD=2.32  AS=2.32  PD=16.58  PS=16.58
XMF1  VSS   CTRL  sc    sc   sky130_fd_pr__pfet_01v8_lvt W=20  L=0.5  AD=5.8   AS=5.8   PD=40.58  PS=40.58  $ weak inversion keeps the shift small
XMF2  VSS   VREF  sr    sr   sky130_fd_pr__pfet_01v8_lvt W=20  L=0.5  AD=5.8   AS=5.8   PD=40.58  PS=40.58  $ matches XMF1

* ---------------------------------------------------------------- control pair
XMCT  ct    IBN   VSS   VSS  sky130_fd_pr__nfet_01v8     W=47.2 L=4   AD=13.69 AS=13.69 PD=95.58  PS=95.58  $ 30 uA sets the Q to I ratio, long as ct follows CTRL
XMC1  dl1   sc    sd1   VSS  sky130_fd_pr__nfet_01v8_lvt W=40  L=0.5  AD=11.6  AS=11.6  PD=80.58  PS=80.58  $ near weak inversion, steers fully within 0.2 V
XMC2  dl2   sr    sd2   VSS  sky130_fd_pr__nfet_01v8_lvt W=40  L=0.5  AD=11.6  AS=11.6  PD=80.58  PS=80.58
XRS1  sd1   ct    VSS        sky130_fd_pr__res_high_po   W=1   L=1.5                                           $ 0.9 kOhm, light enough to finish steering within 0.2 V
XRS2  sd2   ct    VSS        sky130_fd_pr__res_high_po   W=1   L=1.5
XMPL1 dl1   dl1   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=8   L=1    AD=2.32  AS=2.32  PD=16.58  PS=16.58  $ small gates keep the control path fast
XMPL2 dl2   dl2   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=8   L=1    AD=2.32  AS=2.32  PD=16.58  PS=16.58
XMPM1 dn1   dl1   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=8   L=1    AD=2.32  AS=2.32  PD=16.58  PS=16.58  $ 1:1
XMPM2 dn2   dl2   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=8   L=1    AD=2.32  AS=2.32  PD=16.58  PS=16.58  $ 1:1

* ---------------------------------------------------------------- I branch
* Same path as the Q tails (NMOS sink, PMOS mirror, NMOS diode), so the Q
* to I ratio rests on device ratios alone.
XMPI  di    di    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=32  L=1    AD=9.28  AS=9.28  PD=64.58  PS=64.58  $ 20 uA, wide so the follower sources need little headroom
XMPIM dni   di    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=32  L=1    AD=9.28  AS=9.28  PD=64.58  PS=64.58  $ 1:1

* ---------------------------------------------------------------- tails
XMND1 dn1   dn1   VSS   VSS  sky130_fd_pr__nfet_01v8     W=1.5 L=0.25 AD=0.435 AS=0.435 PD=3.58   PS=3.58   $ 0 to 30 uA, short like the tails
XMND2 dn2   dn2   VSS   VSS  sky130_fd_pr__nfet_01v8     W=1.5 L=0.25 AD=0.435 AS=0.435 PD=3.58   PS=3.58
XMNDI dni   dni   VSS   VSS  sky130_fd_pr__nfet_01v8     W=1.5 L=0.25 AD=0.435 AS=0.435 PD=3.58   PS=3.58   $ 20 uA, twin of XMND1
XMQA  qa    dn1   VSS   VSS  sky130_fd_pr__nfet_01v8     W=25  L=0.25 AD=7.25  AS=7.25  PD=50.58  PS=50.58  $ 0 to 560 uA, short for a light source node
XMQB  qb    dn2   VSS   VSS  sky130_fd_pr__nfet_01v8     W=25  L=0.25 AD=7.25  AS=7.25  PD=50.58  PS=50.58
XMTI  ti    dni   VSS   VSS  sky130_fd_pr__nfet_01v8     W=25  L=0.25 AD=7.25  AS=7.25  PD=50.58  PS=50.58  $ 400 uA

* ---------------------------------------------------------------- LO coupling
XCIP  LOI_P gip   sky130_fd_pr__cap_mim_m3_1 W=16 L=16                                                       $ 0.5 pF, about 20 times the gate load
XCIN  LOI_N gin   sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCQP  LOQ_P gqp   sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCQN  LOQ_N gqn   sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XRIP  gip   VLOB  VSS        sky130_fd_pr__res_high_po   W=0.5 L=14.5                                          $ 10 kOhm, corner near 30 MHz
XRIN  gin   VLOB  VSS        sky130_fd_pr__res_high_po   W=0.5 L=14.5
XRQP  gqp   VLOB  VSS        sky130_fd_pr__res_high_po   W=0.5 L=14.5
XRQN  gqn   VLOB  VSS        sky130_fd_pr__res_high_po   W=0.5 L=14.5

* ---------------------------------------------------------------- I cell
XMI1  OUTN  gip   ti    VSS  sky130_fd_pr__nfet_01v8_lvt W=4   L=0.15 AD=1.16  AS=1.16  PD=8.58   PS=8.58   $ same current density as a Q pair
XMI2  OUTP  gin   ti    VSS  sky130_fd_pr__nfet_01v8_lvt W=4   L=0.15 AD=1.16  AS=1.16  PD=8.58   PS=8.58

* ---------------------------------------------------------------- Q cell
XMQ1  OUTN  gqp   qa    VSS  sky130_fd_pr__nfet_01v8_lvt W=6   L=0.15 AD=1.74  AS=1.74  PD=12.58  PS=12.58  $ lvt for tail headroom at 1.15 V LO bias
XMQ2  OUTP  gqn   qa    VSS  sky130_fd_pr__nfet_01v8_lvt W=6   L=0.15 AD=1.74  AS=1.74  PD=12.58  PS=12.58
XMQ3  OUTP  gqp   qb    VSS  sky130_fd_pr__nfet_01v8_lvt W=6   L=0.15 AD=1.74  AS=1.74  PD=12.58  PS=12.58
XMQ4  OUTN  gqn   qb    VSS  sky130_fd_pr__nfet_01v8_lvt W=6   L=0.15 AD=1.74  AS=1.74  PD=12.58  PS=12.58

* ---------------------------------------------------------------- loads
XRLP  VDD   OUTP  VSS        sky130_fd_pr__res_high_po   W=1   L=2                                             $ 1 kOhm, common mode near 1.3 V
XRLN  VDD   OUTN  VSS        sky130_fd_pr__res_high_po   W=1   L=2
.ends
