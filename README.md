# Wanlock

Wanlock is the AM-PM self-calibration loop of a digital polar switched-capacitor
PA at 0.9 GHz, built in SKY130 for a 1.62 V to 1.98 V supply over -40 C to
85 C, with no trim. A passive switching-quad detector compares the attenuated
PA output with the reference LO. A current-limited folded-cascode OTA charges
one entry of an eight-entry MIM storage array, the one that the 3-bit amplitude
code selects, and the selected entry steers a Gilbert-cell vector-sum phase
shifter through the CTRL bus. A CML buffer drives the PA. Each amplitude code
keeps its own correction, so a code change only recharges the bus and the loop
relocks within a few hundred nanoseconds. A SystemVerilog sequencer presets the
array and locks the codes one by one at start-up.

## 1. Block diagram

```
 LOI,LOQ --> phase_shifter --> cml_buffer --> OUT_P/N --> PA --> 50 ohm --> FB
                  ^ CTRL bus                                               |
                  |                                                        v
 storage_array <--+-- ota <-- phase_detector <-- REF_P/N (reference LO) <--+
   ^ SEL[7:0], PRESET  ^ OTA_EN
   +------------ sequencer (rtl/sequencer.sv) --> CODE[2:0] to the PA
```

The blocks, their files and functions are listed in the datasheet, section 2.

## 2. Results

The figures below come from the signoff run of commit c2f961d in a clean clone, run as CI runs it, at the corners tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Each figure is the worst over the corners that the row names. A row marked extracted runs a bench that holds the OTA or the storage array, both simulated from their capacitance-only extraction, and the other blocks are schematics with estimated wire loads. signoff's own table labels every row of the loop configuration schematic, although the OTA and the array in it are the extracted ones. The datasheet (doc/datasheet.md) gives every row with its spread over the corners.

| Row | Limit | Figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, worst residual of the codes with at least 200 mV | at most 3 deg | 1.16 deg | tt | extracted | met |
| function, the same at every corner | at most 3 deg | 1.50 deg | slow | extracted | met |
| residual_low, lowest code with at least 200 mV (code 3) | at most 3 deg | 1.50 deg | slow | extracted | met |
| residual_full, code 7 | at most 3 deg | 0.79 deg | tt | extracted | met |
| residual_low_stretch | at most 1 deg | 1.16 deg | tt | extracted | not met (stretch, gates nothing) |
| residual_full_stretch | at most 1 deg | 0.79 deg | tt | extracted | met (stretch) |
| offset, within 2 deg at 200 mV | 38 of 40 seeds | 40 of 40 | slow | extracted | met |
| lock_time, 30 deg step at code 7 | at most 600 ns | 218 ns | slow | extracted | met |
| lock_overshoot | at most 20% | 12.1% | slow | extracted | met |
| loop_stability, every corner | at most 20% | 12.1% | slow | extracted | met |
| hold_droop, 20 us at 85 C | at most 1 deg | 0.087 deg | fast | extracted | met |
| shifter_range | at least 45 deg | 53.9 deg | fast | schematic | met |
| shifter_amplitude | at most 3.5 dB | 0.55 dB | slow | schematic | met |
| supply_current | at most 5 mA | 2.94 mA | tt | extracted | met |
| bias_startup | at most 5 us | 2.79 us | slow | schematic | met |
| model_residual, every code with at least 200 mV | at most 3 deg | 0.82 deg | fast | model | met |
| model_agreement, model against transistors | at most 0.5 deg | 0.45 deg | fast | model and extracted | met |
| sequencer_bench, self-checking bench failures | 0 | 0 | | logic and model | met |
| sequencer_reset, outputs unknown after reset | 0 | 0 | | logic | met |
| flow_violations, routing and DRC | 0 | 0 | | sky130hd layout | met |
| flow_setup_slack, slow and fast, 5% derate | at least 0 ns | 11.88 ns | slow | sky130hd layout | met |
| flow_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.24 ns | fast | sky130hd layout | met |

The project adds rows of its own, listed below.

| Row | Limit | Figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| window_low, OTA writes the window bottom | at most 0.30 V | 0.155 V | slow | extracted | met |
| window_high, OTA writes the window top | at least 0.75 V | 0.865 V | slow | extracted | met |
| enable_charge, OTA enable edge on a bus held at a window end | at most 50 fC | 55.7 fC (50.0 tt, 40.1 slow) | fast | extracted | not met, pending |
| array_pattern, entries read more than 2 mV off | 0 | 0 | every corner | extracted | met |
| step_return, phase after the step against the lock before it | at most 1 deg | 0.02 deg | slow | extracted | met |
| follower_vcm, VCM follower overshoot after a small current step | at most 20% | 0% | every corner | extracted | met |
| follower_vpre, preset-level follower overshoot after a small current step | at most 20% | 0.0009% | slow | extracted | met |
| offset_null_mean, mean signed null of the 40 seeds | -0.5 to 0.5 deg | -0.36 deg | slow | extracted | met |
| offset_null_sigma, sigma of the signed null | at most 0.6 deg | 0.53 deg | slow | extracted | met |

The OTA's and the storage array's own configurations, which list the drawn block alone, give the same offset (40 of 40, null mean -0.356 deg, sigma 0.532 deg) and droop (0.0874 deg) figures, and both end SIGNOFF PASS. The loop's configuration ends SIGNOFF OPEN, with only the enable charge open.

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
