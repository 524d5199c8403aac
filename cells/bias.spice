* ----------------------------------------------------------------------------
* bias.spice  Constant-gm reference, bias currents and voltages
* ----------------------------------------------------------------------------
.subckt bias VDD VSS VREF VCM VLOB IBOTA IBPS IBCML VPRE

* ---------------------------------------------------------------- core
* weak-inversion beta multiplier: I = n Ut ln(K) / RS, K = 4
XMN1  nb   nb   VSS  VSS  sky130_fd_pr__nfet_01v8  W=40  L=1 AD=11.6 AS=11.6 PD=80.6 PS=80.6   $ weak inversion at 2 uA
XMN2  pb   nb   ns   VSS  sky130_fd_pr__nfet_01v8  W=160 L=1 AD=46.4 AS=46.4 PD=320.6 PS=320.6 $ K = 4
XRS   ns   VSS  VSS  sky130_fd_pr__res_high_po  W=1 L=78                                 $ sets 2 uA
XMP3  pb   pb   VDD  VDD  sky130_fd_pr__pfet_01v8  W=4   L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58   $ long for supply rejection
XMP4  nb   pb   VDD  VDD  sky130_fd_pr__pfet_01v8  W=4   L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* ---------------------------------------------------------------- start-up
XMS1  su   VSS  sm   VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=20 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ weak pull-up, two in series
XMS4  sm   VSS  VDD  VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=20 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMS2  su   nb   VSS  VSS  sky130_fd_pr__nfet_01v8  W=20  L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58 $ overrides the pull-up once alive
XMS3  pb   su   VSS  VSS  sky130_fd_pr__nfet_01v8  W=1   L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ kicks the mirror when dead

* ---------------------------------------------------------------- bias currents
XMO1  IBOTA pb  VDD  VDD  sky130_fd_pr__pfet_01v8  W=27  L=2 AD=7.83 AS=7.83 PD=54.58 PS=54.58 $ 10 uA into a receiving diode
XMO2  IBPS  pb  VDD  VDD  sky130_fd_pr__pfet_01v8  W=27  L=2 AD=7.83 AS=7.83 PD=54.58 PS=54.58
XMO3  IBCML pb  VDD  VDD  sky130_fd_pr__pfet_01v8  W=27  L=2 AD=7.83 AS=7.83 PD=54.58 PS=54.58

* ---------------------------------------------------------------- reference ladder
* PTAT current into RA and a PNP gives a flat vbg near 1.07 V; the ladder taps it
XMO4  vbg   pb  VDD  VDD  sky130_fd_pr__pfet_01v8  W=460 L=2 AD=133 AS=133 PD=921 PS=921 $ 230 uA keeps the taps near 5 kOhm
XRA   vbg   em   VSS  sky130_fd_pr__res_high_po  W=1 L=5                           $ PTAT weight, sets the tempco
XQ1   VSS   VSS  em   sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1   vbg   VREF VSS  sky130_fd_pr__res_high_po  W=1 L=32.4
XR2   VREF  vcmr VSS  sky130_fd_pr__res_high_po  W=1 L=7.3
XR3   vcmr  VSS  VSS  sky130_fd_pr__res_high_po  W=1 L=23.9

* ---------------------------------------------------------------- LO bias
XMO5  VLOB  pb  VDD  VDD  sky130_fd_pr__pfet_01v8  W=20  L=2 AD=5.8 AS=5.8 PD=40.58 PS=40.58 $ 10 uA
XRB   VLOB  vbg  VSS  sky130_fd_pr__res_high_po  W=1 L=35                            $ lifts vbg by about 80 mV

* ---------------------------------------------------------------- buffers
* The presets draw up to 8 pC from a cold array, and the detector's switches
* rectify a DC current into VCM. Followers carry both, so the ladder and the
* shifter's reference never see them.
XMPT  pt    pb   VDD  VDD  sky130_fd_pr__pfet_01v8      W=108 L=2 AD=31.3 AS=31.3 PD=216.6 PS=216.6 $ 40 uA tail
XMP1  pd1   VREF pt   VDD  sky130_fd_pr__pfet_01v8_lvt  W=10  L=1 AD=2.9  AS=2.9  PD=20.58 PS=20.58 $ lvt keeps the tail out of triode at 1.62 V
XMP2  VPRE  VPRE pt   VDD  sky130_fd_pr__pfet_01v8_lvt  W=10  L=1 AD=2.9  AS=2.9  PD=20.58 PS=20.58
XMN3  pd1   pd1  VSS  VSS  sky130_fd_pr__nfet_01v8      W=8   L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMN4  VPRE  pd1  VSS  VSS  sky130_fd_pr__nfet_01v8      W=8   L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XCPRE VPRE  VSS  sky130_fd_pr__cap_mim_m3_1 W=70 L=70       $ about 10 pF, carries the preset charge, sets the pole

XMPU  pu    pb   VDD  VDD  sky130_fd_pr__pfet_01v8      W=108 L=2 AD=31.3 AS=31.3 PD=216.6 PS=216.6 $ 40 uA tail
XMP5  pd2   vcmr pu   VDD  sky130_fd_pr__pfet_01v8_lvt  W=10  L=1 AD=2.9  AS=2.9  PD=20.58 PS=20.58
XMP6  VCM   VCM  pu   VDD  sky130_fd_pr__pfet_01v8_lvt  W=10  L=1 AD=2.9  AS=2.9  PD=20.58 PS=20.58
XMN7  pd2   pd2  VSS  VSS  sky130_fd_pr__nfet_01v8      W=8   L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMN8  VCM   pd2  VSS  VSS  sky130_fd_pr__nfet_01v8      W=8   L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58

* ---------------------------------------------------------------- decoupling
XCREF VREF  VSS  sky130_fd_pr__cap_mim_m3_1 W=40 L=40       $ quiet reference for the shifter
XCCM  VCM   VSS  sky130_fd_pr__cap_mim_m3_1 W=40 L=40       $ detector kickback, sets the follower pole
XCCR  vcmr  VSS  sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCLO  VLOB  VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
