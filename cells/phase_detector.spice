* ------------------------------------------------------------------
*  phase_detector.spice    Passive switching-quad phase detector
* ------------------------------------------------------------------

.subckt phase_detector FB REF_P REF_N VCM OUTP OUTN VSS

* ---------------------------------------------------------- feedback bias
XRB    FB     VCM    VSS    sky130_fd_pr__res_high_po_0p35  L=20                                                 $ about 20 kOhm against the 50 ohm source

* ---------------------------------------------------------- switching quad
* The null moves with the switch conductance over the hold capacitance,
* because the hold ripple lags the feedback. Narrow switches keep it near
* 0.5 deg at typical.
XM1    hold_p REF_P  FB     VSS   sky130_fd_pr__nfet_01v8  W=1  L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ narrow for the null, 14 ns hold at slow
XM2    hold_n REF_N  FB     VSS   sky130_fd_pr__nfet_01v8  W=1  L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ narrow for the null, 14 ns hold at slow
XM3    hold_p REF_N  VCM    VSS   sky130_fd_pr__nfet_01v8  W=1  L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ narrow for the null, 14 ns hold at slow
XM4    hold_n REF_P  VCM    VSS   sky130_fd_pr__nfet_01v8  W=1  L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ narrow for the null, 14 ns hold at slow

* ---------------------------------------------------------- hold capacitance
XCP    hold_p VSS    sky130_fd_pr__cap_mim_m3_1  W=35 L=35                                                         $ 2.5 pF
XCN    hold_n VSS    sky130_fd_pr__cap_mim_m3_1  W=35 L=35                                                         $ 2.5 pF

* ---------------------------------------------------------- carrier filter
XRP    hold_p OUTP   VSS    sky130_fd_pr__res_high_po_0p69  L=1                                                  $ 1 kOhm, with the OTA gate an 80 MHz pole
XRN    hold_n OUTN   VSS    sky130_fd_pr__res_high_po_0p69  L=1                                                  $ 1 kOhm, with the OTA gate an 80 MHz pole

.ends phase_detector
