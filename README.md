# Wanlock

Wanlock is the AM-PM self-calibration loop of a digital polar switched-capacitor
PA at 0.9 GHz, built in SKY130 for a 1.62 V to 1.98 V supply over -40 C to
85 C, with no trim. A passive switching-quad detector compares the attenuated
PA output with the reference LO. A current-limited folded-cascode OTA charges
one entry of an eight-entry MIM storage array, the one that the 3-bit amplitude
code selects, and the selected entry steers a Gilbert-cell vector-sum phase
shifter through the CTRL bus. A CML buffer drives the PA. Each amplitude code
keeps its own correction. At a code change a follower first precharges the bus
to the next entry's level, so the entry keeps its correction whatever code came
before, and the loop relocks within a few hundred nanoseconds. A SystemVerilog sequencer presets the
array and locks the codes one by one at start-up.

## 1. Block diagram

```
 LOI,LOQ --> phase_shifter --> cml_buffer --> OUT_P/N --> PA --> 50 ohm --> FB
                  ^ CTRL bus                                               |
                  |                                                        v
 storage_array <--+-- ota <-- phase_detector <-- REF_P/N (reference LO) <--+
   |  ENTRY[7:0]   ^ precharge (drives CTRL at a code change)
   ^ SEL[7:0], PRESET, SENSE[7:0], PRECHARGE, OTA_EN
   +------------ sequencer (rtl/sequencer.sv) --> CODE[2:0] to the PA, STALE
```

The blocks, their files and functions are listed in the datasheet, section 2.

## 2. Results

The figures below come from the signoff run of commit fc923e1 in a clean clone, run as CI runs it, at the corners tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Each figure is the worst over the corners that the row names. A row marked extracted runs a bench that holds the OTA or the storage array, both simulated from their capacitance-only extraction, and the other blocks, the precharge follower among them, are schematics with estimated wire loads. signoff's own table labels every row of the loop configuration schematic, although the OTA and the array in it are the extracted ones. The datasheet (doc/datasheet.md) gives every row with its spread over the corners.

| Row | Limit | Figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, worst residual of the codes with at least 200 mV | at most 3 deg | 0.42 deg | tt | extracted | met |
| function, the same at every corner | at most 3 deg | 0.61 deg | slow | extracted | met |
| residual_low, lowest code with at least 200 mV (code 3) | at most 3 deg | 0.56 deg | fast | extracted | met |
| residual_full, code 7 | at most 3 deg | 0.61 deg | slow | extracted | met |
| residual_low_stretch | at most 1 deg | 0.27 deg | tt | extracted | met (stretch) |
| residual_full_stretch | at most 1 deg | 0.42 deg | tt | extracted | met (stretch) |
| offset, within 2 deg at 200 mV | 38 of 40 seeds | 40 of 40 | slow | extracted | met |
| lock_time, 30 deg step at code 7 | at most 600 ns | 231 ns | slow | extracted | met |
| lock_overshoot | at most 20% | 10.9% | slow | extracted | met |
| loop_stability, every corner | at most 20% | 10.9% | slow | extracted | met |
| hold_droop, 20 us at 85 C, sense switch's far side held at the bus (larger in the core, datasheet section 5.5) | at most 1 deg | 0.092 deg | fast | extracted | met |
| shifter_range | at least 45 deg | 53.9 deg | fast | schematic | met |
| shifter_amplitude | at most 3.5 dB | 0.55 dB | slow | schematic | met |
| supply_current | at most 5 mA | 3.00 mA | tt | extracted | met |
| bias_startup | at most 5 us | 2.79 us | slow | schematic | met |
| model_residual, every code with at least 200 mV | at most 3 deg | 0.69 deg | slow | model | met |
| model_agreement, model against transistors | at most 0.5 deg | 0.38 deg | tt | model and extracted | met |
| sequencer_bench, self-checking bench failures | 0 | 0 | | logic and model | met |
| sequencer_reset, outputs unknown after reset | 0 | 0 | | logic | met |
| flow_violations, routing and DRC | 0 | 0 | | sky130hd layout | met |
| flow_setup_slack, slow and fast, 5% derate | at least 0 ns | 11.41 ns | slow | sky130hd layout | met |
| flow_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.24 ns | fast | sky130hd layout | met |

The loop bench revisits code 7 straight after code 0, the farthest code from it, and every code 3 to 7 after calibration. At code changes a follower precharges CTRL and the bus to the next entry, so an entry no longer takes a share of the previous code's correction. The project adds rows of its own, listed below.

| Row | Limit | Figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| window_low, OTA writes the window bottom | at most 0.30 V | 0.155 V | slow | extracted | met |
| window_high, OTA writes the window top | at least 0.75 V | 0.866 V | slow | extracted | met |
| enable_charge, OTA enable edge on a bus held at a window end | at most 50 fC | 32.3 fC | slow | extracted | met |
| array_pattern, entries read more than 2 mV off | 0 | 0 | every corner | extracted | met |
| step_return, phase after the step against the lock before it | at most 1 deg | 0.02 deg | slow | extracted | met |
| follower_vcm, VCM follower overshoot after a small current step | at most 20% | 0% | every corner | extracted | met |
| follower_vpre, preset-level follower overshoot after a small current step | at most 20% | 0.0009% | slow | extracted | met |
| offset_null_mean, mean signed null of the 40 seeds | -0.5 to 0.5 deg | -0.36 deg | slow | extracted | met |
| offset_null_sigma, sigma of the signed null | at most 0.6 deg | 0.53 deg | slow | extracted | met |
| precharge_stability, follower overshoot after a 10 mV input step | at most 20% | 0.0003% | slow | extracted | met |
| history_max, codes 3 and 7 revisited straight after code 0, wide PA | at most 1.5 deg | 0.60 deg | slow | extracted | met |
| history_settle, CODE edge to within 1 deg of the held phase, wide PA | at most 20 ns | 66.7 ns (18.9 tt, 16.7 fast) | slow | extracted | not met, pending |
| history_mismatch, every mismatch sample of the history bench | at most 3 deg | 1.56 deg (2 seeds) | slow | extracted | met |

The OTA's and the storage array's own configurations, which list the drawn block alone, give the offset and droop figures on the block alone, and both end SIGNOFF PASS. The loop's configuration ends SIGNOFF OPEN, with only history_settle open.

## 2.1 Cost of CI

A time budget here is a ratio of two runs on the same machine in one session, because machines differ by about 2.5 times in speed. Both runs below are .ci/run in a clean clone with an empty HOME, timed by /usr/bin/time (user plus system time of every process), on the 8-core machine of the session that made this change, with other simulations sharing it.

| Commit | CPU time | Wall time |
|---|---|---|
| b31cf08, before the precharge and the history bench | 141.6 CPU minutes (8496 s) | 39.2 minutes |
| fc923e1 | 260.9 CPU minutes (15655 s) | 67.8 minutes |
| 1aef40f, the same circuits and benches | 237.8 CPU minutes (14269 s) | 44.4 minutes |

The ratio is 1.68 (1aef40f) to 1.84 (fc923e1), against an aim of at most 1.25, so the aim is not met. The run of 1aef40f had the machine to itself, that of fc923e1 shared it with the 40-seed history run, and that of b31cf08 with up to three single-thread simulations of other work. Both later runs gave the same figure for every row. The extra cost is the loop bench's longer record and precharge (about 22 CPU minutes a corner against 14.7), the history bench (five runs of about 11 to 13 CPU minutes) and the model bench's longer record and new characterisation decks, which the model fault runs again at every corner. The model bench could not be split so that the fault reruns only its short part, because both locked model rows take their figures from the one bench (design note on the model bench split). On a 2-core machine of the same speed the whole .ci/run would take about two hours at this cost, at CI's limit.

## 3. Use

The project needs the `signoff` command, ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF, Icarus Verilog 13, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts in FLOW_HOME, Magic, Netgen, KLayout with its Python module (the interpreter in PYTHON_EXE), the SKY130 kit under PDK_ROOT, and Python 3 with NumPy, pytest and Matplotlib (pytest and Matplotlib from Debian's packages). Only SIGNOFF PASS from `signoff run` is signed off.

```
make test    # layouts, unit tests, sequencer testbench, signoff run of every
             # configuration in signoff/, pending list
make sim     # whole loop at the typical corner, residual phase of every code
make model   # model bench at the typical corner
make long    # long model records, outside CI (about 25 minutes)
make flow    # the sequencer's stock OpenROAD flow alone
make plots   # datasheet curves from a signoff run, make pictures the layouts
make crossed # short benches at the crossed corners, outside CI
make history-seeds    # history bench with 40 mismatch seeds at slow, outside CI
make history-sources  # rewrite the history bench's logic sources from the RTL
```

`.ci/run` installs the Debian packages and runs `make test`. signoff/pending lists every row that is not met yet, with its best figure, and CI prints it.

## 4. Documents

The datasheet (doc/datasheet.md) covers the pins, operating conditions, every result with its corner and run, the sequencer's timing and flow, the layouts, the model with its parameters at each corner and its long records, and the verification. doc/design_review.rst keeps the review findings and the test that covers each, doc/crossed-corners.md the runs at the crossed corners, and doc/notes/ one short note for each design failure met, with its cause and fix.
