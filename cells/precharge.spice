* ============================================================================
* precharge.spice    Bus precharge follower with entry sense switches
* ============================================================================

.subckt precharge ENTRY0 ENTRY1 ENTRY2 ENTRY3 ENTRY4 ENTRY5 ENTRY6 ENTRY7
+ SENSE0 SENSE1 SENSE2 SENSE3 SENSE4 SENSE5 SENSE6 SENSE7 PRECHARGE BUS IBN VDD VSS

* ----------------------------------------------------------------------------
* Gate drivers
* ----------------------------------------------------------------------------
XBS0  SENSE0    VSS VSS VDD VDD GS0   sky130_fd_sc_hd__buf_1 $ as the select drivers
XBS1  SENSE1    VSS VSS VDD VDD GS1   sky130_fd_sc_hd__buf_1 $ as the select drivers
XBS2  SENSE2    VSS VSS VDD VDD GS2   sky130_fd_sc_hd__buf_1 $ as the select drivers
XBS3  SENSE3    VSS VSS VDD VDD GS3   sky130_fd_sc_hd__buf_1 $ as the select drivers
XBS4  SENSE4    VSS VSS VDD VDD GS4   sky130_fd_sc_hd__buf_1 $ as the select drivers
XBS5  SENSE5    VSS VSS VDD VDD GS5   sky130_fd_sc_hd__buf_1 $ as the select drivers
XBS6  SENSE6    VSS VSS VDD VDD GS6   sky130_fd_sc_hd__buf_1 $ as the select drivers
XBS7  SENSE7    VSS VSS VDD VDD GS7   sky130_fd_sc_hd__buf_1 $ as the select drivers
XBD   PRECHARGE VSS VSS VDD VDD DRIVE sky130_fd_sc_hd__buf_1 $ as the select drivers
XID   DRIVE     VSS VSS VDD VDD HOLD  sky130_fd_sc_hd__inv_1 $ one dummy gate, lags the drive switch

* ----------------------------------------------------------------------------
* Sense switches
* ----------------------------------------------------------------------------
* The switches sit here, at the follower's input, so the node they share
* holds only their drains and one gate. It keeps what the last release left
* on it and gives a share of that to the next entry sensed, which a long
* sense line would make large.
XSS0  ENTRY0 GS0 SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ smallest, conducts to 0.75 V at slow
XSS1  ENTRY1 GS1 SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ smallest, conducts to 0.75 V at slow
XSS2  ENTRY2 GS2 SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ smallest, conducts to 0.75 V at slow
XSS3  ENTRY3 GS3 SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ smallest, conducts to 0.75 V at slow
XSS4  ENTRY4 GS4 SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ smallest, conducts to 0.75 V at slow
XSS5  ENTRY5 GS5 SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ smallest, conducts to 0.75 V at slow
XSS6  ENTRY6 GS6 SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ smallest, conducts to 0.75 V at slow
XSS7  ENTRY7 GS7 SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ smallest, conducts to 0.75 V at slow

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMB   PBIAS IBN   VSS VSS sky130_fd_pr__nfet_01v8     W=20 L=4 AD=5.8  AS=5.8  PD=40.58 PS=40.58 $ twice the OTA's 10 uA diode
XMPD  PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8     W=20 L=2 AD=5.8  AS=5.8  PD=40.58 PS=40.58 $ 20 uA diode
XMT   TAIL  PBIAS VDD VDD sky130_fd_pr__pfet_01v8     W=40 L=2 AD=11.6 AS=11.6 PD=80.58 PS=80.58 $ 40 uA tail, CTRL within 1 deg in about 15 ns
XMPB  VCN   PBIAS VDD VDD sky130_fd_pr__pfet_01v8     W=10 L=2 AD=2.9  AS=2.9  PD=20.58 PS=20.58 $ 10 uA into the cascode bias
XMCB  VCN   VCN   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4  L=2 AD=1.16 AS=1.16 PD=8.58  PS=8.58  $ cascode gates one overdrive above the cascodes' own

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* When SENSE and PRECHARGE fall together, the sense switch's turn-off charge
* takes the sense node down, and the pair's gate, bootstrapped to its own
* tail, takes the tail with it, until the output bottoms out at the foot of
* its range. The sense node then sits near ground between senses, so the
* next precharge starts from there and not from the last level, and every
* held entry leaks toward it through its off sense switch. The pair sits in
* its own well on the tail: its gate-to-body charge in weak inversion would
* otherwise be taken from each newly sensed entry. The mirror is cascoded
* because its output follows the entry across the window while its diode
* does not, and that difference set the precharge error.
XMI1  MIRROR SENSE  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=24 L=2   AD=6.96 AS=6.96 PD=48.58 PS=48.58 $ weak inversion for speed, 2.2 mV pair sigma
XMI2  OUT    OUT    TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=24 L=2   AD=6.96 AS=6.96 PD=48.58 PS=48.58 $ weak inversion for speed, 2.2 mV pair sigma
XMC1  MIRROR VCN    DIODE VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 AD=9.28 AS=9.28 PD=64.58 PS=64.58 $ output reaches 0.25 V at slow
XMC2  OUT    VCN    SINK  VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 AD=9.28 AS=9.28 PD=64.58 PS=64.58 $ output reaches 0.25 V at slow
XMN1  DIODE  MIRROR VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1   AD=4.64 AS=4.64 PD=32.58 PS=32.58 $ small gates keep the mirror pole above the unity gain
XMN2  SINK   MIRROR VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1   AD=4.64 AS=4.64 PD=32.58 PS=32.58 $ small gates keep the mirror pole above the unity gain

* ----------------------------------------------------------------------------
* Drive switch
* ----------------------------------------------------------------------------
* The dummy takes back the half of the switch's channel charge that the
* release leaves on the floating bus.
XSD   OUT DRIVE BUS VSS sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ 2 kOhm at 0.75 V slow
XDD   BUS HOLD  BUS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 AD=0.15 AS=0.15 PD=1.58 PS=1.58 $ half the switch

.ends precharge
