* ============================================================================
* storage_array.spice    Eight-entry correction storage on the CTRL bus
* ============================================================================

.subckt storage_array CTRL VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PRESET VDD VSS
+ ENTRY0 ENTRY1 ENTRY2 ENTRY3 ENTRY4 ENTRY5 ENTRY6 ENTRY7

* ----------------------------------------------------------------------------
* Select drivers
* ----------------------------------------------------------------------------
* Each entry dummy takes its gate from its own switch gate through an
* inverter, so it turns on only after the switch is off. The bus dummy is on
* only while no entry is joined, and turns off after the new switch is on.

XBUF0 SEL0 VSS VSS VDD VDD GATE0 sky130_fd_sc_hd__buf_2 $ switch gate in about 100 ps
XBUF1 SEL1 VSS VSS VDD VDD GATE1 sky130_fd_sc_hd__buf_2 $ switch gate in about 100 ps
XBUF2 SEL2 VSS VSS VDD VDD GATE2 sky130_fd_sc_hd__buf_2 $ switch gate in about 100 ps
XBUF3 SEL3 VSS VSS VDD VDD GATE3 sky130_fd_sc_hd__buf_2 $ switch gate in about 100 ps
XBUF4 SEL4 VSS VSS VDD VDD GATE4 sky130_fd_sc_hd__buf_2 $ switch gate in about 100 ps
XBUF5 SEL5 VSS VSS VDD VDD GATE5 sky130_fd_sc_hd__buf_2 $ switch gate in about 100 ps
XBUF6 SEL6 VSS VSS VDD VDD GATE6 sky130_fd_sc_hd__buf_2 $ switch gate in about 100 ps
XBUF7 SEL7 VSS VSS VDD VDD GATE7 sky130_fd_sc_hd__buf_2 $ switch gate in about 100 ps
XBUFP PRESET VSS VSS VDD VDD GATEP sky130_fd_sc_hd__buf_2 $ as the entry drivers

XINV0 GATE0 VSS VSS VDD VDD DUMMY0 sky130_fd_sc_hd__inv_1 $ one dummy gate, lags the switch
XINV1 GATE1 VSS VSS VDD VDD DUMMY1 sky130_fd_sc_hd__inv_1 $ one dummy gate, lags the switch
XINV2 GATE2 VSS VSS VDD VDD DUMMY2 sky130_fd_sc_hd__inv_1 $ one dummy gate, lags the switch
XINV3 GATE3 VSS VSS VDD VDD DUMMY3 sky130_fd_sc_hd__inv_1 $ one dummy gate, lags the switch
XINV4 GATE4 VSS VSS VDD VDD DUMMY4 sky130_fd_sc_hd__inv_1 $ one dummy gate, lags the switch
XINV5 GATE5 VSS VSS VDD VDD DUMMY5 sky130_fd_sc_hd__inv_1 $ one dummy gate, lags the switch
XINV6 GATE6 VSS VSS VDD VDD DUMMY6 sky130_fd_sc_hd__inv_1 $ one dummy gate, lags the switch
XINV7 GATE7 VSS VSS VDD VDD DUMMY7 sky130_fd_sc_hd__inv_1 $ one dummy gate, lags the switch

XNORL GATE0 GATE1 GATE2 GATE3 VSS VSS VDD VDD IDLE_LOW sky130_fd_sc_hd__nor4_1 $ smallest, delay is welcome
XNORH GATE4 GATE5 GATE6 GATE7 VSS VSS VDD VDD IDLE_HIGH sky130_fd_sc_hd__nor4_1 $ smallest, delay is welcome
XIDLE IDLE_LOW IDLE_HIGH VSS VSS VDD VDD BUS_DUMMY sky130_fd_sc_hd__and2_1 $ one dummy gate

* ----------------------------------------------------------------------------
* Entries
* ----------------------------------------------------------------------------
* A switch leaves more than half of its channel charge on the entry when the
* bus floats, so the entry dummy is 0.6 of the switch. A revisit takes the
* whole channel charge back from bus and entry together, and the entry dummy
* returns only its own, so the bus dummy supplies the rest. Both widths hold
* the hold step near 1 mV at every corner.

XS0 CTRL GATE0 ENTRY0 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ under 4 kOhm at 0.75 V slow
XD0 ENTRY0 DUMMY0 ENTRY0 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ entry share of the switch charge, tuned at both window ends
XC0 ENTRY0 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 $ 2 pF with its perimeter

XS1 CTRL GATE1 ENTRY1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ under 4 kOhm at 0.75 V slow
XD1 ENTRY1 DUMMY1 ENTRY1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ entry share of the switch charge, tuned at both window ends
XC1 ENTRY1 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 $ 2 pF with its perimeter

XS2 CTRL GATE2 ENTRY2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ under 4 kOhm at 0.75 V slow
XD2 ENTRY2 DUMMY2 ENTRY2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ entry share of the switch charge, tuned at both window ends
XC2 ENTRY2 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 $ 2 pF with its perimeter

XS3 CTRL GATE3 ENTRY3 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ under 4 kOhm at 0.75 V slow
XD3 ENTRY3 DUMMY3 ENTRY3 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ entry share of the switch charge, tuned at both window ends
XC3 ENTRY3 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 $ 2 pF with its perimeter

XS4 CTRL GATE4 ENTRY4 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ under 4 kOhm at 0.75 V slow
XD4 ENTRY4 DUMMY4 ENTRY4 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ entry share of the switch charge, tuned at both window ends
XC4 ENTRY4 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 $ 2 pF with its perimeter

XS5 CTRL GATE5 ENTRY5 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ under 4 kOhm at 0.75 V slow
XD5 ENTRY5 DUMMY5 ENTRY5 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ entry share of the switch charge, tuned at both window ends
XC5 ENTRY5 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 $ 2 pF with its perimeter

XS6 CTRL GATE6 ENTRY6 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ under 4 kOhm at 0.75 V slow
XD6 ENTRY6 DUMMY6 ENTRY6 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ entry share of the switch charge, tuned at both window ends
XC6 ENTRY6 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 $ 2 pF with its perimeter

XS7 CTRL GATE7 ENTRY7 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ under 4 kOhm at 0.75 V slow
XD7 ENTRY7 DUMMY7 ENTRY7 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ entry share of the switch charge, tuned at both window ends
XC7 ENTRY7 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 $ 2 pF with its perimeter

* ----------------------------------------------------------------------------
* Bus dummy and preset
* ----------------------------------------------------------------------------
* The preset switch has no dummy. Its charge leaves the floating bus about
* 0.13 V low after the preset phase, which puts about 10 mV into code 7 when
* it is first selected, and its lock removes that.

XDB CTRL BUS_DUMMY CTRL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ cancels the turn-on charge on a revisit, tuned with 50 fF next-stage load
XSP CTRL GATEP VREF VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ as an entry switch, presets 2 pF well inside three cycles

.ends storage_array
