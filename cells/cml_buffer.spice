* ----------------------------------------------------------------------------
* cml_buffer.spice  Limiting CML buffer driving the PA input
* ----------------------------------------------------------------------------
.subckt cml_buffer INP INN OUTP OUTN IBN VDD VSS

* ---------------------------------------------------------------- tail
XMB   IBN   IBN   VSS   VSS  sky130_fd_pr__nfet_01v8     W=2   L=0.5  AD=0.58  AS=0.58  PD=4.58   PS=4.58   $ 10 uA reference
XMT   tail  IBN   VSS   VSS  sky130_fd_pr__nfet_01v8     W=250 L=0.5  AD=72.5  AS=72.5  PD=500.58 PS=500.58 $ 1.5 mA

* ---------------------------------------------------------------- pair and loads
XM1   OUTN  INP   tail  VSS  sky130_fd_pr__nfet_01v8_lvt W=30  L=0.15 AD=8.7   AS=8.7   PD=60.58  PS=60.58  $ lvt keeps the tail out of triode at 1.62 V
XM2   OUTP  INN   tail  VSS  sky130_fd_pr__nfet_01v8_lvt W=30  L=0.15 AD=8.7   AS=8.7   PD=60.58  PS=60.58
XRP   VDD   OUTP  VSS        sky130_fd_pr__res_high_po   W=4   L=3.7                                           $ 400 Ohm, pole near 1.7 GHz on 200 fF
XRN   VDD   OUTN  VSS        sky130_fd_pr__res_high_po   W=4   L=3.7
.ends
