* ------------------------------------------------------------------
*  ota.spice    Folded-cascode OTA with enabled single-ended output
* ------------------------------------------------------------------

.subckt ota INP INN OUT EN IBN VDD VSS

* ---------------------------------------------------------- bias
XMREF  IBN    IBN    VSS    VSS   sky130_fd_pr__nfet_01v8      W=10   L=4   AD=2.9   AS=2.9   PD=20.58   PS=20.58   $ 10 uA diode, pin near 0.75 V
XMRP   pbias  IBN    VSS    VSS   sky130_fd_pr__nfet_01v8      W=2.33 L=4   AD=0.68  AS=0.68  PD=5.32    PS=5.32    $ 1.8 uA into the PMOS reference
XMRC   pcas   IBN    VSS    VSS   sky130_fd_pr__nfet_01v8      W=1    L=4   AD=0.29  AS=0.29  PD=2.58    PS=2.58    $ 0.6 uA for the PMOS cascode gate
XMPD   pbias  pbias  VDD    VDD   sky130_fd_pr__pfet_01v8      W=13.5 L=15  AD=3.92  AS=3.92  PD=27.58   PS=27.58   $ half a top source
XMPC   pcas   pcas   VDD    VDD   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=8   AD=0.12  AS=0.12  PD=1.42    PS=1.42    $ keeps the top sources out of triode
XMPN   ncas   pbias  VDD    VDD   sky130_fd_pr__pfet_01v8      W=3.4  L=15  AD=0.99  AS=0.99  PD=7.38    PS=7.38    $ 0.6 uA into the NMOS cascode gate
XMNC   ncas   ncas   nrep   VSS   sky130_fd_pr__nfet_01v8      W=10   L=1   AD=2.9   AS=2.9   PD=20.58   PS=20.58   $ a cascode at its density
XMNS   nrep   ncas   VSS    VSS   sky130_fd_pr__nfet_01v8      W=1    L=7   AD=0.29  AS=0.29  PD=2.58    PS=2.58    $ triode, folding nodes 75 mV above the sink saturation
XCNC   ncas   VSS    sky130_fd_pr__cap_mim_m3_1                W=20   L=20                                            $ 0.8 pF
XCPC   pcas   VDD    sky130_fd_pr__cap_mim_m3_1                W=20   L=20                                            $ 0.8 pF

* ---------------------------------------------------------- input pair and tail
XMT    tail   pbias  VDD    VDD   sky130_fd_pr__pfet_01v8      W=22.5 L=15  AD=6.53  AS=6.53  PD=45.58   PS=45.58   $ 3 uA, Gm near 25 uS
XMI1   fold1  INP    tail   VDD   sky130_fd_pr__pfet_01v8_lvt  W=1000 L=1   AD=290   AS=290   PD=2000.58 PS=2000.58 $ 1000 um2, 0.49 mV pair sigma
XMI2   fold2  INN    tail   VDD   sky130_fd_pr__pfet_01v8_lvt  W=1000 L=1   AD=290   AS=290   PD=2000.58 PS=2000.58 $ 1000 um2, 0.49 mV pair sigma

* ---------------------------------------------------------- top sources and cascodes
XMS1   top1   pbias  VDD    VDD   sky130_fd_pr__pfet_01v8      W=27   L=15  AD=7.83  AS=7.83  PD=54.58   PS=54.58   $ 405 um2, 1.2 times the tail
XMS2   top2   pbias  VDD    VDD   sky130_fd_pr__pfet_01v8      W=27   L=15  AD=7.83  AS=7.83  PD=54.58   PS=54.58   $ 405 um2, 1.2 times the tail
XMCP1  mirror pcas   top1   VDD   sky130_fd_pr__pfet_01v8_lvt  W=20   L=1   AD=5.8   AS=5.8   PD=40.58   PS=40.58   $ lvt for headroom at slow
XMCP2  branch pcas   top2   VDD   sky130_fd_pr__pfet_01v8_lvt  W=20   L=1   AD=5.8   AS=5.8   PD=40.58   PS=40.58   $ lvt for headroom at slow

* ---------------------------------------------------------- folding sinks and cascodes
XMCN1  mirror ncas   fold1  VSS   sky130_fd_pr__nfet_01v8      W=40   L=1   AD=11.6  AS=11.6  PD=80.58   PS=80.58   $ weak inversion for a low output floor
XMCN2  branch ncas   fold2  VSS   sky130_fd_pr__nfet_01v8      W=40   L=1   AD=11.6  AS=11.6  PD=80.58   PS=80.58   $ weak inversion for a low output floor
XMF1   fold1  mirror VSS    VSS   sky130_fd_pr__nfet_01v8      W=45   L=3   AD=13.05 AS=13.05 PD=90.58   PS=90.58   $ 135 um2, sets most of the offset spread
XMF2   fold2  mirror VSS    VSS   sky130_fd_pr__nfet_01v8      W=45   L=3   AD=13.05 AS=13.05 PD=90.58   PS=90.58   $ 135 um2, sets most of the offset spread

* ---------------------------------------------------------- enable
* With EN low the output branch is parked on the mirror node instead of
* being switched off. The folding nodes and cascodes then stay at their
* working point, so enabling moves only the branch node's own charge.
XMINP  en_b   EN     VDD    VDD   sky130_fd_pr__pfet_01v8      W=4    L=0.15 AD=1.16 AS=1.16  PD=8.58    PS=8.58    $ en_b within 70 ps of EN on the drawn wiring
XMINN  en_b   EN     VSS    VSS   sky130_fd_pr__nfet_01v8      W=2    L=0.15 AD=0.58 AS=0.58  PD=4.58    PS=4.58    $ ends the park overlap, see below
XMON   OUT    EN     branch VSS   sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.15 AD=0.58 AS=0.58  PD=4.58    PS=4.58    $ lvt pair conducts to 0.75 V at slow
XMOP   OUT    en_b   branch VDD   sky130_fd_pr__pfet_01v8_lvt  W=2    L=0.35 AD=0.58 AS=0.58  PD=4.58    PS=4.58    $ lvt pair conducts to 0.75 V at slow
XMPKN  mirror en_b   branch VSS   sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.15 AD=0.58 AS=0.58  PD=4.58    PS=4.58    $ as the output gate
XMPKP  mirror EN     branch VDD   sky130_fd_pr__pfet_01v8_lvt  W=2    L=0.35 AD=0.58 AS=0.58  PD=4.58    PS=4.58    $ as the output gate

.ends ota
