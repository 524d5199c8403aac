# Wanlock datasheet

AM-PM self-calibration loop for a digital polar switched-capacitor PA, SKY130, 0.9 GHz

## 1. Description

Wanlock holds the residual AM-PM of a digital polar switched-capacitor PA below 3 degrees at every amplitude code with at least 200 mV of feedback (codes 3 to 7 of the bench PA), with no trim. Codes with less feedback are not held to this limit, and were seen above 3 deg at the slow corner. A passive switching-quad detector compares the attenuated PA output (FB) with the reference LO. A current-limited folded-cascode OTA charges the one entry of an eight-entry MIM storage array that the 3-bit amplitude code selects, and the selected entry sets the CTRL voltage of a Gilbert-cell vector-sum phase shifter. A CML buffer drives the PA. Each code keeps its own correction. At a code change a follower first precharges the bus to the next entry's voltage while every select is open, so the entry takes over a bus that already holds its own correction and keeps it whatever code came before. A SystemVerilog sequencer presets the array and locks the codes one by one at start-up, then follows the amplitude code with a minimum refresh.

The loop runs from a 1.62 V to 1.98 V supply over -40 C to 85 C. It is built from hand-written SPICE on the SKY130 kit. The OTA and the storage array are drawn and simulated from their extraction, and the other blocks are schematics with estimated wire loads.

## 2. Blocks

The loop's signal path is shown below.

```
 LOI,LOQ --> phase_shifter --> cml_buffer --> OUT_P/N --> PA --> 50 ohm --> FB
                  ^ CTRL                                                   |
                  |  8 kOhm                                                v
 storage_array <--+-- ota <-- phase_detector <-- REF_P/N (reference LO) <--+
   |  ENTRY[7:0]   ^ precharge (drives CTRL at a code change)
   ^ SEL[7:0], PRESET, SENSE[7:0], PRECHARGE, OTA_EN
   +------------ sequencer (rtl/sequencer.sv) --> CODE[2:0] to the PA, STALE
```

Each block is one file, listed in the table below.

| Block | File | Function |
|---|---|---|
| bias | cells/bias.spice | weak-inversion constant-gm core with start-up, 10 uA currents, VREF, VCM and VLOB, followers for VCM and the preset level VPRE |
| phase_detector | cells/phase_detector.spice | four nfet_01v8 switches on REF_P and REF_N, 2.5 pF hold per side, FB biased at VCM through 20 kOhm |
| ota | cells/ota.spice | pfet_01v8_lvt pair of 1000 um2 a side, folded cascode, output current limited to the tail, enable that parks the output branch |
| storage_array | cells/storage_array.spice | eight 2 pF cap_mim_m3_1 entries behind 10/0.5 switches with dummies, preset switch, kit buffers, entries brought out as sense lines |
| precharge | cells/precharge.spice | unity-gain follower with a pfet_01v8_lvt pair in its own well, 20 uA tail, eight sense switches at its input, drive switch with a dummy onto the bus |
| phase_shifter | cells/phase_shifter.spice | control pair on CTRL and VREF, Q Gilbert cell steered through mirrors, fixed I cell, Q to I ratio 1.4 |
| cml_buffer | cells/cml_buffer.spice | lvt pair, 1.5 mA tail, 400 Ohm poly loads |
| wanlock | cells/wanlock.spice | analog core, 8 kOhm loop filter between the OTA and shifter node (CTRL) and the array, 0.2 pF on CTRL, precharge follower on CTRL, OTA_EN kit buffer, route estimates |
| sequencer | rtl/sequencer.sv | preset, lock of codes 7 to 0, code following with a minimum refresh, bus precharge at every change, STALE |
| model | model/wanlock.va | phase-domain Verilog-A model of the whole loop |

## 3. Pins

The pins of the IP are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| LOI_P, LOI_N, LOQ_P, LOQ_N | input | quadrature LO, 0.4 V peak, AC-coupled on chip and biased at VLOB |
| REF_P, REF_N | input | reference LO, rail to rail, DC-coupled to the detector gates |
| FB | input | attenuated PA output, AC-coupled at the board, biased at VCM on chip |
| OUT_P, OUT_N | output | CML drive to the PA input, 200 fF per side |
| CLK, RST_N | input | 50 MHz sequencer clock, active-low asynchronous reset |
| CAL_START | input | starts the start-up calibration |
| CODE_IN[2:0] | input | amplitude code in operation, synchronous to CLK |
| CODE[2:0] | output | amplitude code to the PA, aligned with the selected entry |
| CAL_DONE | output | high once every entry has been locked |
| STALE | output | high while any entry has gone more than MAX_AGE_CYCLES without a refresh, low after reset and during calibration |
| SEL[7:0], PRESET, OTA_EN | internal | sequencer to analog core, through kit buffers |
| SENSE[7:0], PRECHARGE | internal | sequencer to the precharge follower, through kit buffers |

## 4. Operating conditions

The IP is specified over the conditions below. Every figure in this datasheet comes from one of the three corners, which pair the supply and temperature extremes with the process and passive corners.

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 85 C | low |

The carrier is 0.9 GHz. The bench PA has a code-dependent phase (-20 deg at code 0 to 0 deg at code 7) and amplitude (60 mV times the code plus one), a 200 fF input per side and a 50 ohm feedback path, as benches/pa_model.spice defines it. The reference LO phase is set once, at the typical corner, and the loop locks where FB lags REF_P by 90 degrees.

At tt, ss and ff transistors over the supply and temperature range, the IP supports any PA whose per-code corrections lie within plus and minus 45 deg of the shifter's centre and whose codes differ by up to 40 deg from one another, which covers the 30 deg span of initial distortion of the seed design ("A Self-Calibration SCPA With Storage Capacitor Array Supporting 64-/256-/1024-QAM", section III.E). With sf transistors at 1.62 V and -40 C the shifter's lag side falls short of 45 deg, and a correction of 40 deg of lag fails there. The specification rows are taken on the bench PA. A second bench case, the wide PA, has the same amplitudes and the phases below, 40 deg from code 0 to code 7.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| wide PA phase (deg) | -30 | -21 | -13 | -6 | 0 | 4 | 7 | 10 |

## 5. Electrical characteristics

The figures in this section come from the signoff run of commit fc923e1 in a clean clone, run as CI runs it (the CI run of fc923e1), with the OTA and the storage array simulated from their capacitance-only extraction wherever a bench holds them. The precharge follower and the other blocks are schematics with estimated wire loads. Each row gives the worst figure over the corners it names, the corner where it falls, and the spread over the corners.

### 5.1 Specification rows

The rows of the specification are listed below. A row's netlist is extracted when its bench holds the OTA or the storage array, schematic when it holds neither, and model when the figure is the Verilog-A model's.

| Row | Limit | Worst | Corner | Spread | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt, worst residual of the codes with at least 200 mV feedback | at most 3 deg | 0.417 deg | tt | | extracted | met |
| function, the same at every corner | at most 3 deg | 0.608 deg | slow | 0.417 to 0.608 | extracted | met |
| residual_low, lowest code with at least 200 mV (code 3) | at most 3 deg | 0.562 deg | fast | 0.185 to 0.562 | extracted | met |
| residual_full, code 7 | at most 3 deg | 0.608 deg | slow | 0.417 to 0.608 | extracted | met |
| residual_low_stretch | at most 1 deg | 0.265 deg | tt | | extracted | met (stretch) |
| residual_full_stretch | at most 1 deg | 0.417 deg | tt | | extracted | met (stretch) |
| offset, within 2 deg of quadrature at 200 mV, 40 seeds | 38 of 40 | 40 of 40 | slow | | extracted | met |
| lock_time, 30 deg step at code 7 | at most 600 ns | 231.1 ns | slow | | extracted | met |
| lock_overshoot | at most 20% | 10.87% | slow | | extracted | met |
| loop_stability, every corner | at most 20% | 10.87% | slow | 9.63 to 10.87 | extracted | met |
| hold_droop, 20 us at 85 C, sense switch's far side held at the bus (larger in the core, section 5.5) | at most 1 deg | 0.0917 deg | fast | | extracted | met |
| shifter_range | at least 45 deg | 53.92 deg | fast | 53.92 to 55.13 | schematic | met |
| shifter_amplitude | at most 3.5 dB | 0.553 dB | slow | 0.283 to 0.553 | schematic | met |
| supply_current | at most 5 mA | 3.004 mA | tt | | extracted | met |
| bias_startup | at most 5 us | 2.791 us | slow | 1.876 to 2.791 | schematic | met |
| model_residual, every code with at least 200 mV | at most 3 deg | 0.692 deg | slow | 0.649 to 0.692 | model | met |
| model_agreement, model against transistors | at most 0.5 deg | 0.378 deg | tt | 0.215 to 0.378 | model, extracted | met |
| sequencer_bench, failed checks | 0 | 0 | no corner | | logic, model | met |
| sequencer_reset, outputs unknown after reset | 0 | 0 | no corner | | logic | met |
| flow_violations, routing and DRC | 0 | 0 | no corner | | sky130hd layout | met |
| flow_setup_slack, slow and fast, 5% derate | at least 0 ns | 11.41 ns | slow | | sky130hd layout | met |
| flow_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.243 ns | fast | | sky130hd layout | met |

### 5.2 Project rows

The project holds the rows below as well. The enable charge is taken with the bus held by a source at a window end, which the loop itself never does. The history rows run the wide PA of section 4.

| Row | Limit | Worst | Corner | Spread | Netlist | Status |
|---|---|---|---|---|---|---|
| window_low, OTA writes an entry to the window bottom | at most 0.30 V | 0.155 V | slow | | extracted | met |
| window_high, OTA writes an entry to the window top | at least 0.75 V | 0.866 V | slow | | extracted | met |
| enable_charge, OTA enable edge on a bus held at a window end | at most 50 fC | 32.28 fC | slow | 28.87 to 32.28 | extracted | met |
| array_pattern, entries read back more than 2 mV off | 0 | 0 | every corner | | extracted | met |
| step_return, phase after the step against the lock before it | at most 1 deg | 0.02 deg | slow | | extracted | met |
| follower_vcm, VCM follower overshoot after a small current step | at most 20% | 0% | every corner | | extracted | met |
| follower_vpre, preset-level follower overshoot after a small current step | at most 20% | 0.0009% | slow | 0 to 0.0009 | extracted | met |
| offset_null_mean, mean signed null of the 40 seeds | -0.5 to 0.5 deg | -0.356 deg | slow | | extracted | met |
| offset_null_sigma, sigma of the signed null | at most 0.6 deg | 0.532 deg | slow | | extracted | met |
| precharge_stability, follower overshoot after a 10 mV input step at its load | at most 20% | 0.0003% | slow | 0 to 0.0003 | extracted | met |
| history_max, codes 3 and 7 revisited straight after code 0 | at most 1.5 deg | 0.600 deg | slow | 0.373 to 0.600 | extracted | met |
| history_settle, CODE edge to within 1 deg of the held phase | at most 20 ns | 66.7 ns | slow | 16.7 to 66.7 | extracted | not met, pending |
| history_mismatch, every sample of two seeds | at most 3 deg | 1.561 deg | slow | 0.504 to 1.561 | extracted | met |

### 5.3 Residual phase of every code

The residual of each code is the largest magnitude over its lock window (the last 100 ns of its calibration dwell), its held windows (the 20 ns before OTA_EN rises on each revisit) and its revisit windows. After calibration the loop bench serves codes 3, 7, 4, 5, 6, 0 and 7, so code 3 follows code 0 and code 7 is held once after code 3 and once after code 0, the code farthest from it. Codes 0 to 2 give less than 200 mV of feedback and are shown only. The table below gives the transistor figures (OTA and array extracted) and, below each, the model's own run of the same sequence at the same corner.

| Corner | | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | feedback (mV) | 58.9 | 117.8 | 176.8 | 235.8 | 294.7 | 353.6 | 412.2 | 470.6 |
| tt | transistors (deg) | 1.045 | 0.163 | 0.187 | 0.265 | 0.317 | 0.338 | 0.400 | 0.417 |
| tt | model (deg) | 1.392 | 0.447 | 0.483 | 0.655 | 0.653 | 0.647 | 0.635 | 0.625 |
| slow | feedback (mV) | 59.1 | 118.3 | 177.5 | 236.6 | 295.7 | 354.7 | 413.5 | 472.1 |
| slow | transistors (deg) | 1.042 | 0.532 | 0.293 | 0.185 | 0.177 | 0.318 | 0.487 | 0.608 |
| slow | model (deg) | 1.338 | 0.045 | 0.346 | 0.692 | 0.671 | 0.658 | 0.658 | 0.663 |
| fast | feedback (mV) | 58.5 | 117.0 | 175.7 | 234.2 | 292.9 | 351.4 | 409.8 | 468.0 |
| fast | transistors (deg) | 0.981 | 0.561 | 0.569 | 0.562 | 0.503 | 0.491 | 0.476 | 0.453 |
| fast | model (deg) | 1.197 | 0.652 | 0.651 | 0.649 | 0.633 | 0.617 | 0.602 | 0.597 |

The held windows of the same runs are given below, in visit order, for the transistors and for the model. They show what each entry keeps when its select closes. The precharge leaves no share of the code before, so code 7 holds the same phase after code 3 and after code 0 within 0.03 deg on the transistors, where the design before the precharge held 0.73 deg after code 3 and 1.69 deg after code 0 at slow. The model reads each held window 0.1 deg to 0.7 deg more negative than the transistors. The agreement row judges the record of section 8.3, not this sequence.

| Corner | Code | Transistors (deg) | Model (deg) |
|---|---|---|---|
| tt | 0 | -1.045 | -1.392 |
| tt | 3 | -0.265 | -0.655 |
| tt | 4 | -0.317 | -0.653 |
| tt | 5 | -0.338 | -0.647 |
| tt | 6 | -0.400 | -0.635 |
| tt | 7 | -0.417, -0.409 | -0.625, -0.625 |
| slow | 0 | -0.276 | -0.740 |
| slow | 3 | -0.003 | -0.692 |
| slow | 4 | -0.177 | -0.671 |
| slow | 5 | -0.318 | -0.658 |
| slow | 6 | -0.487 | -0.658 |
| slow | 7 | -0.575, -0.608 | -0.663, -0.663 |
| fast | 0 | -0.932 | -1.091 |
| fast | 3 | -0.442 | -0.645 |
| fast | 4 | -0.462 | -0.631 |
| fast | 5 | -0.418 | -0.616 |
| fast | 6 | -0.411 | -0.601 |
| fast | 7 | -0.365, -0.342 | -0.590, -0.597 |

![Residual phase of every code at each corner](img/residual_codes.png)

![Residual phase and CTRL through calibration and revisits, typical corner](img/loop_tt.png)

### 5.4 Code change

A code change starts with one break cycle, in which OTA_EN and the old select fall. On the next clock edge CODE moves and the precharge follower drives CTRL, and the bus behind the loop filter, to the new entry's level, so the PA's phase step and its correction start together. The follower is released one cycle before the new select closes, and the select then finds the bus at its entry's level. The peaks and durations below were read by scripts/plots.py from the loop run at the typical corner (duration: from the edge to the end of the last carrier cycle more than 1 deg from the value settled before the next edge). The first edge of each change is the break, 20 ns before CODE moves, and its peak is the PA's own step.

| Change | Edge | Peak | Settled within 1 deg after |
|---|---|---|---|
| code 0 to 3 | OTA_EN and SEL0 fall | +14.41 deg | 33.3 ns |
| code 0 to 3 | SEL3 rises | -0.37 deg | 0 ns |
| code 3 to 7 | OTA_EN and SEL3 fall | +10.50 deg | 32.2 ns |
| code 3 to 7 | SEL7 rises | -0.39 deg | 0 ns |
| code 7 to 4 | OTA_EN and SEL7 fall | +4.14 deg | 24.4 ns |
| code 7 to 4 | SEL4 rises | -0.47 deg | 0 ns |

![Phase transient at code changes, typical corner](img/code_change_tt.png)

### 5.5 Code history and mismatch

The history bench (benches/history.sp) runs the wide PA of section 4, whose codes 0 and 7 lie 40 deg apart. Its logic comes from sources with the sequencer's cycle timing (benches/history_sources.spice, written by scripts/history_sources.py from the RTL's parameters) through the core's own kit buffers. It presets entries 0, 3 and 7, locks codes 7, 3 and 0, and revisits code 3, code 0 and code 7, so each judged code is held straight after code 0, the code farthest from both. The figures below come from the CI run of fc923e1.

| Corner | Code 3 lock, held, revisit (deg) | Code 7 lock, held, revisit (deg) | history.residual_max_deg | history.settle_ns |
|---|---|---|---|---|
| tt | -0.184, -0.246, -0.220 | -0.356, -0.373, -0.363 | 0.373 | 18.9 |
| slow | +0.210, +0.023, +0.175 | -0.288, -0.600, -0.329 | 0.600 | 66.7 |
| fast | -0.521, -0.425, -0.539 | -0.451, -0.268, -0.450 | 0.539 | 16.7 |

Before the precharge, a PA with 30 deg from code 0 to code 7 held +2.24 deg at tt and +2.12 deg at slow in the held window of code 7 after code 0 (runs of commit b31cf08 with the OTA and array extracted, given in Wanlock architecture, section 9). The settling time runs from each CODE edge until the phase stays within 1 deg of what the visit holds before OTA_EN rises. At tt and fast every visit settles in 11 ns to 19 ns. At the slow corner the revisits of code 0 and the lock of code 3 settle only after their select closes, 66.7 ns after the edge, because the select's switch dips the phase by about 0.8 deg for 3 ns on top of a precharge error near 0.45 deg. The row is open (section 9.5).

The two mismatch seeds of CI give 0.504 deg and 1.561 deg at slow. The 40-seed record below was run outside CI with the command of `make history-seeds` (with -j 5) on commit 68b2aa8, whose circuits and benches are those of fc923e1 (schematic follower, OTA and array extracted, seeds 1 to 40 of signoff's draw), and summed by scripts/history_seeds.py. Each figure is the sample's history.residual_max_deg.

| Samples | Mean | Sigma | Mean plus three sigma | Worst | Over 3 deg |
|---|---|---|---|---|---|
| 40 | 0.958 deg | 0.451 deg | 2.311 deg | 2.621 deg (sample 39) | 0 |

Before the precharge, four seeds of the whole loop at slow on the bench PA gave a worst window of 1.76 deg on average with a sigma near 0.5 deg, a mean plus three sigma of about 3.3 deg (Wanlock architecture, section 9).

An entry that is not visited drifts toward the rest level of its switch junctions. The extracted droop bench holds each entry with its switch and its sense switch, with the sense switch's far side held at the bus level. It moves an entry by 0.0917 deg in 20 us at the fast corner, at which rate the budget's droop line of 0.15 deg would be reached after 32.7 us at 85 C. In the core the far side of every sense switch is the precharge follower's sense node, which sits near ground between senses, so every held entry also leaks toward ground through its off sense switch and the droop there is larger. No bench of the project measures the droop with the sense node as the core leaves it. MAX_AGE_CYCLES is 1600 (32 us), set from the droop bench's figure, and STALE rises when an entry has gone longer without a refresh.

### 5.6 Lock after a step, shifter and hold

The curves below come from the same run. After a 30 deg step of the PA phase at code 7 the loop settles within 1 deg in 231.1 ns at the slow corner, with 10.87% overshoot and 0.02 deg left against the phase before the step. The shifter covers 53.9 deg to 55.1 deg on each side of VREF, with 0.28 dB to 0.55 dB of amplitude variation over plus and minus 45 deg. A deselected entry at 85 C moves by 0.23 mV to 0.25 mV in 20 us (0.084 deg to 0.092 deg at 365 deg/V) with its sense switch's far side held at the bus. In the core that side is the follower's sense node, which sits near ground between senses, so the droop there is larger (section 5.5).

![30 deg step at code 7, slow corner](img/step_slow.png)

![Shifter phase and amplitude against CTRL at each corner](img/shifter_corners.png)

![Hold droop of two deselected entries, fast corner](img/droop_fast.png)

## 6. Sequencer

### 6.1 Operation

After reset every select, PRESET, SENSE, PRECHARGE, OTA_EN and STALE are low. CAL_START starts the preset, in which each entry in turn is joined to VPRE for PRESET_CYCLES. The sequencer then takes each code from 7 down to 0. Every change runs the same steps: one break cycle with every select and OTA_EN low, PRECHARGE_CYCLES in which CODE takes the new code and the follower drives the bus to the new entry through its sense switch, one release cycle, the new select, SETTLE_CYCLES with the OTA disabled, and LOCK_CYCLES with the OTA enabled. CODE moves on the first precharge cycle, so the PA's phase step and the bus move together. After code 0 CAL_DONE rises, and the sequencer follows CODE_IN with the same steps at each change and keeps the selected entry refreshed.

A new CODE_IN is taken only after OTA_EN has been high for MIN_REFRESH_CYCLES, so that every visit ends with its entry refreshed. The code that ends a refresh is the one selected next, even if CODE_IN moves during the break. OTA_EN is low in every break, precharge, release and settle cycle, and no select is high while the follower drives the bus.

Each entry has an age counter, cleared while it is refreshed. Once calibration is done, STALE is high while any entry has gone more than MAX_AGE_CYCLES without a refresh, so the transceiver can schedule a visit of that code before its droop grows.

### 6.2 Parameters and timing

The cycle counts are parameters of rtl/sequencer.sv, with the defaults below, on a 20 ns clock.

| Parameter | Default | Time | Function |
|---|---|---|---|
| PRESET_CYCLES | 3 | 60 ns | preset of one entry |
| PRECHARGE_CYCLES | 2 | 40 ns | bus driven to the new entry before its select |
| SETTLE_CYCLES | 2 | 40 ns | OTA disabled after each select |
| LOCK_CYCLES | 20 | 400 ns | lock dwell of each code in calibration |
| MIN_REFRESH_CYCLES | 15 | 300 ns | least refresh before a new CODE_IN is taken |
| MAX_AGE_CYCLES | 1600 | 32 us | longest time an entry may go without a refresh before STALE rises |

Calibration takes 8 x (3 + 1) + 8 x (2 + 1 + 2 + 20 + 1) = 240 cycles (4.80 us) from CAL_START. A code change in operation takes 21 cycles (420 ns) from the end of one refresh to the end of the next at the shortest.

### 6.3 Logic sign-off

The sequencer is signed off in the loop's configuration by two command benches that no corner bears on. The figures below come from the CI run of fc923e1.

| Figure | Value | Bench |
|---|---|---|
| sequencer.reset_unknowns | 0 of 24 output bits | tests/sequencer_tb.sv in Icarus, from reset, while reset is held and right after each reset is applied |
| sequencer.failures | 0 | benches/sequencer.py: the RTL in ngspice through d_cosim around the Verilog-A model at its typical parameters, through calibration and 24 requested codes, some 20 ns and 40 ns apart, and again with MAX_AGE_CYCLES at 100 so that STALE rises within the record |
| flow.violations | 0 | flow/run.py: detailed-route DRC, antenna and KLayout DRC counts of the stock ORFS flow on sky130hd |
| flow.setup_slack_ns | 11.41 ns | worst of the slow and fast corners, each timed alone with a 5% derate on the routed design and its parasitics |
| flow.hold_slack_ns | 0.243 ns | the same, at the fast corner |

The self-checking bench samples every output once a clock cycle and counts a failure for each cycle with more than one select high, a CODE that differs from the selected entry, OTA_EN high with no entry selected or before its select has settled for SETTLE_CYCLES, two visits with no break between them, presets or locks out of order or of the wrong length, a code left before MIN_REFRESH_CYCLES of refresh, and a last request not served. For the precharge it counts a change whose break, precharge and release cycles are out of order or of the wrong length, CODE moving anywhere but on the first precharge cycle, SENSE that is not the one-hot of the next select, and any select or OTA_EN high while SENSE or PRECHARGE is. It compares STALE every cycle with the entry ages computed from the selects and OTA_EN. It also counts any entry whose stored phase moves more than 3 deg from its value at the end of its lock (0.09 deg to 1.46 deg at most in that run, the most for code 0). The cycle counts are read from the RTL's defaults.

The flow runs ORFS with SYNTH_HDL_FRONTEND slang, a 20 ns clock on CLK, port budgets of 4 ns from the built clock tree, 35% core utilisation, and repair at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty views. The slow view is the kit's closest to the specification's slow corner. The fast view at -40 C times hold more tightly than the kit's 100 C view. RST_N is taken to be released by a register on CLK, so its recovery and removal are timed like an input.

## 7. Layout

The OTA and the storage array are drawn by layout/ota.py and layout/storage_array.py, which place every device as shapes on the kit's layers with the klayout.db module and write build/gds. Both pass the kit's KLayout DRC deck and Magic's full rules with no error and match their schematics in LVS, and every bench of the loop runs on their capacitance-only extraction. The precharge follower, the detector, the shifter, the CML buffer and the bias are not drawn yet and run as schematics. The figures below come from the CI run of fc923e1.

| Block | Area | Extracted wiring | LVS |
|---|---|---|---|
| ota | 36553 um2 | 2417 fF | 27 devices and 7 ports match |
| storage_array | 14682 um2 | 733 fF | 118 devices and 21 ports match |

The OTA's enable inverter was widened (1 um and 0.5 um to 4 um and 2 um) in place, so its area and wiring are those of the earlier drawing within 1 fF. The storage array brings ENTRY0 to ENTRY7 out as ports for the follower's sense lines, already labelled on metal in its top cell.

The OTA's input pair is a common centroid, ABBA over BAAB in two rows of eight 125 um fingers a side with a dummy at each end of each row. The top sources, the PMOS and NMOS cascodes and the folding sinks are interdigitated pairs, and the two folding branches are routed alike, so fold1 and fold2 differ by less than 1 fF. No check covers the centroid, because a capacitance-only extraction with random mismatch shows no gradient.

The storage array is a row of eight identical entries at a 32.34 um pitch, each a switch, its dummy and a 31.5 um square MIM capacitor, translated and never mirrored. The CTRL bus runs once along the row on met3, about 258 um from the bus dummy to entry 7, and the kit buffers, the idle logic, the bus dummy and the preset switch sit at the left end. Every port and ENTRY0 to ENTRY7 are labelled on metal in the top cell. With the OTA disabled the bus and CTRL together hold 218 fF at the typical corner (the model bench's AC runs), of which about 36 fF is junction that Magic gives the shorted bus dummy twice (design note on the dummies' extracted junctions).

![OTA layout](img/ota_layout.png)

![Storage array layout](img/storage_array_layout.png)

## 8. Behavioural model

### 8.1 Structure

model/wanlock.va is one continuous-time Verilog-A module, compiled by OpenVAF, with no event function. It works in the phase domain: its state is the FB phase error, not the carrier. The terms below are the model's equations, each fitted from a block simulation at the corner.

| Term | Equation | Fitted from |
|---|---|---|
| shifter, buffer and PA | residual r = sh(CTRL) + PA phase, through one pole tau_sh; sh is a spline through 25 knots from 0.25 V to 0.85 V | CTRL staircase on the shifter, CML buffer and bench PA at code 7, with the detector on FB |
| FB amplitude | fa(CTRL - VREF) times the PA amplitude over 0.48 V | the same run |
| detector | vd = gain(A) sin(r - null(A)), through the hold pole tau_pd; gain and null linear between three FB amplitudes | FB phase steps at 0.12, 0.24 and 0.48 V, detector and OTA wired as the core |
| OTA | I = ilim tanh(gm (vd - vos) / ilim), rolled off at the window ends, through the mirror pole tau_m, passed to CTRL while OTA_EN is high | DC sweeps and an AC run of the OTA with its output held |
| CTRL and bus | c_ctrl, plus c_out while OTA_EN is high, 8 kOhm to the bus c_bus | AC runs of the core at VREF with the OTA enabled and disabled |
| entries | c_entry behind a switch of r_on(level), leakage g_off to the bus and g_junction to the level at rest | AC runs at 0.30 V, VREF and 0.75 V, two 1 us holds |
| switch and enable charge | channel charge q_sw(level) on the entry and q_sw_bus on the bus as a select falls and q_sel_rise(level) as it rises; q_en_fall(CTRL) and q_en_rise(CTRL) on CTRL as OTA_EN falls and rises, with the parked output branch at v_park; q_pre_fall as PRESET falls | every edge on the floating core at 0.30 V, VREF and 0.75 V, rising and falling apart |
| precharge follower | while PRECHARGE is high, CTRL is driven toward the sensed entry plus pc_vos(level) with pc_gm, limited to pc_i_up and pc_i_down; q_pc_fall on CTRL at release; q_sense_cold from the entry at the first sense after power-up | the follower on a 500 fF load at three levels, and a first sense from cold |
| preset | PRESET joins the bus to VPRE, a node of c_vpre behind a follower of r_vpre limited to its tail current | operating point and AC run of the core at rest |

The model takes the bench PA's phase and amplitude per code from the same subcircuit as the transistor benches (pa_code in benches/pa_model.spice), so both solve the same case. Its outputs are the residual phase, the FB amplitude, CTRL, the bus and the stored phase of each entry.

### 8.2 Parameters at each corner

The parameters fitted by the model bench at each corner in the CI run of fc923e1 are listed below (scripts/datasheet_tables.py writes this table, the next two and the held windows of section 5.3 from the run's logs). The shifter knots sh_00 to sh_24 are the residual at code 7 at CTRL = 0.25 V + k x 25 mV.

| Parameter | Unit | tt | slow | fast |
|---|---|---|---|---|
| c_bus | fF | 182.3 | 192 | 170.2 |
| c_ctrl | fF | 243.5 | 271.5 | 217.4 |
| c_entry | pF | 2.087 | 2.332 | 1.854 |
| c_out | fF | 92.22 | 94.2 | 92.63 |
| c_vpre | pF | 9.836 | 11 | 8.728 |
| fa0 | V | 0.468 | 0.4688 | 0.4658 |
| fa1 | V/V | 0.002297 | 0.003156 | 0.001037 |
| fa2 | V/V2 | 0.0001108 | 0.0005903 | 0.006917 |
| g_junction | pS | 3.257 | 3.036 | 35.97 |
| g_off | pS | 0 | 0.004361 | 0 |
| gm | uS | 37.97 | 25.23 | 51.37 |
| i_vpre | uA | 38.22 | 24.84 | 54.52 |
| ilim_n | uA | 3.226 | 1.878 | 4.96 |
| ilim_p | uA | 3.234 | 1.884 | 4.965 |
| ota_vos | mV | -0.01694 | -0.04158 | -0.001715 |
| pa_amp_char | V | 0.48 | 0.48 | 0.48 |
| park_into | V | 307.6 | 571.6 | 243.5 |
| park_out | V | 313.9 | 577.7 | 248.3 |
| pc_gm | V | 0.0001104 | 9.416e-05 | 0.0001229 |
| pc_i_down | V | 6.963e-05 | 3.447e-05 | 0.0005528 |
| pc_i_up | V | 6.144e-05 | 2.915e-05 | 0.0005528 |
| pc_vos_hi | V | -0.001714 | -0.001343 | -0.002274 |
| pc_vos_lo | V | 0.003281 | 0.003167 | 0.006725 |
| pc_vos_mid | V | 0.0003337 | 0.0007125 | 4.05e-05 |
| pd_amp1 | V | 0.1176 | 0.1184 | 0.1168 |
| pd_amp2 | V | 0.2352 | 0.2367 | 0.2336 |
| pd_amp3 | V | 0.4701 | 0.4728 | 0.4671 |
| pd_gain1 | V | 0.09891 | 0.1048 | 0.09335 |
| pd_gain2 | V | 0.1892 | 0.1995 | 0.1797 |
| pd_gain3 | V | 0.3286 | 0.3432 | 0.318 |
| pd_null1 | deg | -0.5043 | -0.3647 | -0.6707 |
| pd_null2 | deg | -0.4966 | -0.3643 | -0.6481 |
| pd_null3 | deg | -0.4646 | -0.3443 | -0.5855 |
| q_en_fall_hi | fC | -4.463 | -3.133 | -5.179 |
| q_en_fall_lo | fC | 0.4522 | 0.8568 | 0.1486 |
| q_en_fall_mid | fC | -2.796 | -2.061 | -3.299 |
| q_en_rise_hi | fC | 0.01732 | 0.1119 | -0.1439 |
| q_en_rise_lo | fC | 3.758 | 1.438 | 7.712 |
| q_en_rise_mid | fC | 1.274 | 0.4949 | 1.162 |
| q_pc_fall | fC | -0.04137 | -0.01879 | -0.06649 |
| q_pre_fall | fC | -11.17 | -9.902 | -12.16 |
| q_sel_rise_hi | fC | 0.1209 | 0.1427 | 0.07553 |
| q_sel_rise_lo | fC | 0.1251 | 0.1664 | 0.07622 |
| q_sel_rise_mid | fC | 0.1254 | 0.1644 | 0.07738 |
| q_sense_cold | fC | -11.26 | -6.534 | -27.41 |
| q_sw_bus | fC | -0.8519 | -1.397 | -0.115 |
| q_sw_hi | fC | 1.892 | 1.49 | 1.678 |
| q_sw_lo | fC | -1.775 | -0.9368 | -2.733 |
| q_sw_mid | fC | 0.7242 | 1.229 | 0.02369 |
| r_filt | kOhm | 8.5 | 9.305 | 7.569 |
| r_on_hi | kOhm | 0.685 | 2.86 | 0.4906 |
| r_on_lo | kOhm | 0.261 | 0.2498 | 0.2705 |
| r_on_mid | kOhm | 0.3679 | 0.445 | 0.3458 |
| r_pre | kOhm | 0.3728 | 0.4547 | 0.3499 |
| r_vpre | kOhm | 6.395 | 7.128 | 5.76 |
| sh_00 | deg | 61.35 | 60.52 | 63.19 |
| sh_01 | deg | 60.8 | 60.39 | 62.06 |
| sh_02 | deg | 59.75 | 60.1 | 60.54 |
| sh_03 | deg | 57.96 | 59.46 | 58.37 |
| sh_04 | deg | 55.19 | 57.86 | 55.33 |
| sh_05 | deg | 51.18 | 54.92 | 50.9 |
| sh_06 | deg | 45.33 | 49.91 | 45.06 |
| sh_07 | deg | 37.39 | 42.1 | 37.98 |
| sh_08 | deg | 28.05 | 31.08 | 30.19 |
| sh_09 | deg | 18.81 | 18.8 | 22.59 |
| sh_10 | deg | 10.1 | 7.224 | 14.87 |
| sh_11 | deg | 1.444 | -3.72 | 7.612 |
| sh_12 | deg | -6.966 | -15.59 | 0.2111 |
| sh_13 | deg | -17.94 | -30.15 | -7.706 |
| sh_14 | deg | -30.02 | -45.13 | -16.76 |
| sh_15 | deg | -42.53 | -54.71 | -26.98 |
| sh_16 | deg | -50.95 | -59.11 | -36.97 |
| sh_17 | deg | -55.47 | -60.94 | -44.3 |
| sh_18 | deg | -57.8 | -61.71 | -48.97 |
| sh_19 | deg | -58.95 | -62.06 | -51.63 |
| sh_20 | deg | -59.52 | -62.23 | -53.13 |
| sh_21 | deg | -59.82 | -62.32 | -53.98 |
| sh_22 | deg | -59.99 | -62.37 | -54.45 |
| sh_23 | deg | -60.09 | -62.4 | -54.73 |
| sh_24 | deg | -60.17 | -62.42 | -54.89 |
| tau_m | ns | 16.85 | 24.27 | 13 |
| tau_pd | ns | 11.37 | 19.81 | 7.992 |
| tau_sh | ns | 3.495 | 3.702 | 3.55 |
| v_park | V | 0.5701 | 0.6136 | 0.5389 |
| v_pre | V | 0.5324 | 0.5273 | 0.5398 |
| v_rest_bus | V | 0.05399 | 0.1008 | 0.03868 |
| v_rest_entry | V | 0.02853 | 0.000224 | 0.01987 |
| vdd | V | 1.8 | 1.62 | 1.98 |
| vref | V | 0.5279 | 0.5227 | 0.5347 |
| win_hi | V | 1.701 | 1.552 | 1.842 |
| win_lo | V | 0.05892 | 0.04299 | 0.07727 |
| win_w | V | 0.05216 | 0.0397 | 0.0631 |

### 8.3 Agreement with the transistors

The model bench (model/bench.py) runs the block simulations above at the corner, fits the parameters, runs the model through the loop bench's calibration and revisits, and then runs one short record on the transistors and on the model. In the record code 3 locks from 19.7 deg to 24.6 deg off its final phase (its PA phase is moved by -36 deg), code 7 is refreshed with a correction 42.6 deg to 43.6 deg from that of code 3, code 3 is revisited straight after code 7, and code 7 is revisited straight after code 3, so the two held points see bus differences of opposite sign. The residual is compared one loop time constant after OTA_EN first rises (taken from the transistors' own lock), at the end of the lock dwell, in the held window before OTA_EN rises on each revisit, and at the end of the first revisit, with the model averaged over the same whole carrier cycles as the transistors. model.agreement_deg is the worst difference over the five points.

The five points of the record at each corner, from the same run, are given below. Both figures of the model meet their limits at every corner, with the least margin at tt (0.378 deg against 0.5 deg at one time constant).

| Corner | Point | Time (ns) | Transistors (deg) | Model (deg) | Difference (deg) |
|---|---|---|---|---|---|
| tt | tau | 351.8 | -9.943 | -9.565 | 0.378 |
| tt | dwell | 705.1 | -0.699 | -0.525 | 0.174 |
| tt | held_3 | 1245.1 | -0.729 | -0.562 | 0.167 |
| tt | revisit | 1545.1 | -0.676 | -0.518 | 0.158 |
| tt | held_7 | 1665.1 | -0.348 | -0.618 | 0.270 |
| slow | tau | 361.8 | -7.820 | -7.799 | 0.021 |
| slow | dwell | 705.1 | -0.596 | -0.380 | 0.216 |
| slow | held_3 | 1245.1 | -0.765 | -0.584 | 0.181 |
| slow | revisit | 1545.1 | -0.580 | -0.399 | 0.181 |
| slow | held_7 | 1665.1 | -0.495 | -0.591 | 0.096 |
| fast | tau | 340.7 | -9.098 | -8.986 | 0.112 |
| fast | dwell | 705.1 | -0.748 | -0.653 | 0.095 |
| fast | held_3 | 1245.1 | -0.694 | -0.616 | 0.078 |
| fast | revisit | 1545.1 | -0.745 | -0.653 | 0.092 |
| fast | held_7 | 1665.1 | -0.240 | -0.602 | 0.362 |

The model's two figures at each corner are given below.

| Corner | model.residual_max_deg | model.agreement_deg |
|---|---|---|
| tt | 0.655 | 0.378 |
| slow | 0.692 | 0.215 |
| fast | 0.649 | 0.363 |

![Model against transistors through the agreement record, typical corner](img/model_record_tt.png)

### 8.4 Long records

The long records run on the model outside CI (`make long`), each with the parameters that the model bench fits at its corner. The records below were run on the tree of commit c2f961d, before the bus precharge, and have not been run again on the present design, whose model and sequencer now carry the precharge (scripts/long_records.py was brought to the new ports and timing, and only a 0.5 us hold was run to check its netlist). They were run with the cards fitted at the typical and fast corners, and the random record took its codes from a digital source (the change to scripts/long_records.py that followed that commit, design note on the long record's code sources). Neither record is judged by a row, and the figures are the model's.

| Record | Corner | Length | Result |
|---|---|---|---|
| random codes at the shortest refresh | tt | 2101 code changes, 761 us, CODE_IN from a seeded generator (seed 1) | residual of codes 3 to 7: held windows at most 1.42 deg (mean 0.55 deg, 1323 windows), end of refresh at most 0.51 deg |
| hold of every entry, refresh disabled | fast | 1 ms after calibration | every entry drifts by 3.07 deg to 3.36 deg, against no limit; the hold droop row allows 1 deg in 20 us, and the drift is 0.066 deg to 0.067 deg per 20 us; the model's leakage is fitted on the array alone against a bus at the other window end, and leaves out the precharge sense switches, through which an entry of the core also leaks toward the follower's sense node near ground (section 5.5) |

The hold record shows that, in the model, an entry left without refresh for 1 ms at 85 C moves by about 3 deg, at the edge of the residual budget, so the sequencer's refresh is needed. In operation the selected entry is refreshed continuously, the others are visited whenever their code is asked for, and STALE tells the transceiver when one has gone longer than MAX_AGE_CYCLES (section 6.2) without a refresh.

![Histogram of the residual phase in the long random record, model, typical corner](img/long_histogram.png)

## 9. Verification

### 9.1 Sign-off

The project is signed off by the `signoff` command, and only SIGNOFF PASS from `signoff run` is signed off. `make test` runs the unit tests, the sequencer testbench in Icarus and `signoff run` on each configuration below, then prints signoff/pending, the list of rows not met yet. `.ci/run` installs the Debian packages it needs and runs `make test`.

| Configuration | Kind | Holds |
|---|---|---|
| signoff/wanlock.toml | models | every row of the specification and of the project, the model, the sequencer and its flow, three planted faults |
| signoff/ota.toml | analog | the drawn OTA's DRC, LVS and extraction, and the offset row on it alone |
| signoff/storage_array.toml | analog | the drawn array's DRC, LVS and extraction, hold droop on it alone, and the layout fault |

### 9.2 Benches

Each bench is a plain ngspice deck in benches/ with a Python script where meas is not enough, or a command bench that runs its own decks. The measurement code is in measure/ and model/, with tests in tests/. The wall time of one run of each bench in the CI run of fc923e1 is given below. That run shared the eight cores with a 40-seed history run outside CI, so a run took up to about twice its CPU time alone (the loop bench takes about 22 CPU minutes a corner).

| Bench | Runs | Minutes a run in CI |
|---|---|---|
| loop | 3 corners | 47.8 to 48.4 |
| history | 3 corners and 2 seeds at slow | 17.7 to 20.0 |
| model | 3 corners, and 3 more under the model fault | 13.6 to 16.5 |
| step | 3 corners | 8.1 to 8.8 |
| flow | once | 8.5 |
| follower | 3 corners | 2.9 to 3.3 |
| precharge | 3 corners | 2.0 to 2.6 |
| droop | fast, in two configurations | 1.9 |
| window | 3 corners | 1.4 to 1.5 |
| shifter | 3 corners | 0.4 to 0.5 |
| offset | 40 seeds at slow, in two configurations | 0.2 to 0.4 a seed |
| startup, array, sequencer | 3 corners, 3 corners, once | 0.1 to 0.3 |

The CPU time of the whole of CI, against the run before this change, is in the README (section 2.1).

### 9.3 Planted faults

Each fault is a patch that signoff applies to a copy of the project, after which the named row must fail.

| Fault | Patch | Must fail | Result in the CI run of fc923e1 |
|---|---|---|---|
| shifter degeneration resistor entered ten times too long | tests/faults/shifter_degeneration.patch | shifter_range | caught, 35.15 deg at fast (35.15 to 43.19) |
| Q-cell LO inputs exchanged, reversing the shifter's slope | tests/faults/shifter_q_swapped.patch | model_residual | caught, 70.29 deg at slow (62.27 to 70.29) |
| OTA_EN left high through the break | tests/faults/enable_through_break.patch | sequencer_bench | caught, 302 failed checks |
| entry dummy gate on its neighbour's net | tests/faults/array_dummy_gate.patch (storage array configuration) | lvs | caught, unmatched nets in LVS |

Under the Q-cell fault the model bench fits the reversed slope from the shifter's own run, and the model runs to the end of the shifter's range, so model_residual fails at every corner. The model bench stays whole under that fault, transistor record included, because both locked model rows take their figures from the one bench (design note on the model bench split).

### 9.4 Crossed corners

Each block's short bench was also run outside CI at the crossings listed in Crossed corners, section 1. Every row holds at every crossing listed there except the margin on the detector's null, which reaches -0.76 deg at fast transistors and cold against 0.5 deg (schematic, runs of 9cab2d0). The offset row itself holds there, and the miss is listed as pending. Those crossings hold sf transistors only at 1.80 V and 27 C, and none of them ran the whole loop. With sf transistors at 1.62 V and -40 C, with typical or high resistors and capacitors, the core fails: the shifter's lag side falls short of 45 deg, and a correction of 40 deg of lag from the shifter's centre drives CTRL to its rail (Crossed corners, section 1). sf is not a corner that the specification names, and the circuit is unchanged for it.

### 9.5 Open items

signoff/pending lists every row that is not met yet, with its best figure and the attempts recorded so far. CI prints it.

| Item | Best figure | Attempts |
|---|---|---|
| history_settle (project row) | 66.7 ns at slow (18.9 ns tt, 16.7 ns fast) against 20 ns | three, recorded in the design note on the settling after a code change; what remains is the select edge of the storage switch, which a change to the drawn array would address |
| the precharge follower's layout and its sense node's extracted capacitance | 1.9 fF of charge-sharing capacitance on the schematic | the follower is drawn with the remaining blocks |
| margin of the detector's null at the crossed corner ff, 1.98 V, -40 C | -0.76 deg against 0.5 deg (sf -0.54 deg), schematic | 1 of 3 (4 pF hold capacitors reached -0.54 deg but raised the slow overshoot to 17.3%) |

The enable charge, open at 55.7 fC in the run of c2f961d, is met (32.3 fC at slow) since the OTA's enable inverter was widened so that its parking switch opens with the output switch (design note on the enable charge with the OTA extracted). The stretch row residual_low_stretch is met at 0.265 deg.

### 9.6 Documents

doc/design_review.rst keeps the review findings and the test that covers each. doc/notes/ holds one short note for each design failure met, with its cause and fix. The plots in doc/img/ are written by scripts/plots.py (`make plots`) from the runs that their titles and this datasheet name, and the layout pictures by scripts/layout_png.py.
