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

| Block | File | Function |
|---|---|---|
| bias | cells/bias.spice | weak-inversion constant-gm core with start-up, 10 uA currents, VREF, VCM and VLOB from a PTAT and PNP ladder, followers for VCM and the preset level |
| phase_detector | cells/phase_detector.spice | four nfet_01v8 switches on REF_P/REF_N, 2.5 pF hold per side, FB biased at VCM through 20 kOhm |
| ota | cells/ota.spice | undegenerated pfet_01v8_lvt pair of 1000 um2, folded cascode on 135 um2 sinks, output current limited to the tail, enable |
| storage_array | cells/storage_array.spice | eight 2 pF cap_mim_m3_1 entries behind 10/0.5 switches, dummy switches, preset switch, kit buffers |
| phase_shifter | cells/phase_shifter.spice | control pair on CTRL and VREF, Q Gilbert cell steered through mirrors, fixed I cell, Q to I ratio 1.4 |
| cml_buffer | cells/cml_buffer.spice | lvt pair, 1.5 mA tail, 400 Ohm poly loads |
| wanlock | cells/wanlock.spice | analog core, 8 kOhm loop filter between the OTA and shifter node and the array, OTA_EN kit buffer, route estimates from cells/wire_loads.spice |
| sequencer | rtl/sequencer.sv | preset, lock of codes 7 to 0, code following with a minimum refresh |

## 2. Results

The figures below come from the signoff runs of commit 5d2d6ee in a clean
clone, run as CI runs them, at the corners tt (1.80 V, 27 C), slow (ss,
1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C,
resistors and capacitors low). Each figure is the worst over the corners the
row names. A row marked extracted runs a bench that holds the OTA or the
storage array, and both are simulated there from their capacitance-only
extraction. The other blocks are schematics with estimated wire loads in every
row. signoff's own table labels every row of the loop configuration
schematic, although the OTA and the array in it are the extracted ones. The
OTA's and the array's own configurations, which list the drawn block alone,
give the same offset and droop figures to the last digit.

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
| loop_stability, every corner | at most 20% | 12.1% (10.9% tt, 11.0% fast) | slow | extracted | met |
| hold_droop, 20 us at 85 C | at most 1 deg | 0.087 deg | fast | extracted | met |
| shifter_range | at least 45 deg | 53.9 deg | fast | schematic | met |
| shifter_amplitude | at most 3.5 dB | 0.55 dB | slow | schematic | met |
| supply_current | at most 5 mA | 2.94 mA | tt | extracted | met |
| bias_startup | at most 5 us | 2.79 us | slow | schematic | met |
| model_residual, model_agreement | | | | | the model is not built yet, pending |
| sequencer_bench, sequencer_reset, flow_* | | | | | the flow and its bench are not built yet, pending |

The project adds rows of its own, listed below.

| Row | Limit | Figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| window_low, OTA writes the window bottom | at most 0.30 V | 0.155 V | slow | extracted | met |
| window_high, OTA writes the window top | at least 0.75 V | 0.865 V | slow | extracted | met |
| enable_charge, OTA enable edge on the bus | at most 50 fC | 55.7 fC (50.0 tt, 40.1 slow) | fast | extracted | not met, pending |
| array_pattern, entries read more than 2 mV off | 0 | 0 | every corner | extracted | met |
| step_return, phase after the step against the lock before it | at most 1 deg | 0.02 deg | slow | extracted | met |
| follower_vcm, VCM follower overshoot after a small current step | at most 20% | 0% | every corner | extracted | met |
| follower_vpre, preset-level follower overshoot after a small current step | at most 20% | 0.001% | slow | extracted | met |
| offset_null_mean, mean signed null of the 40 seeds | -0.5 to 0.5 deg | -0.36 deg | slow | extracted | met |
| offset_null_sigma, sigma of the signed null | at most 0.6 deg | 0.53 deg | slow | extracted | met |

The residual phase of every code at the typical corner, from the same run, is
given below. Codes 0 to 2 give less than 200 mV of feedback and are shown only.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| feedback (mV) | 59 | 118 | 177 | 236 | 295 | 354 | 412 | 471 |
| residual (deg) | 1.12 | 0.22 | 0.21 | 1.16 | 0.29 | 0.30 | 0.31 | 0.79 |

The curves below were written by scripts/plots.py from the raw files of that
run.

![Residual phase and CTRL bus through calibration and revisits](doc/img/loop_tt.png)

![Phase shifter phase and amplitude across the write window](doc/img/shifter_tt.png)

## 3. Layout

The OTA and the storage array are drawn by layout/ota.py and
layout/storage_array.py, which place every device as shapes on the kit's
layers with the klayout.db module and write build/gds. Both pass the kit's
KLayout DRC deck and Magic's full rules with no error and match their
schematics in LVS, and every bench of the loop runs on their
capacitance-only extraction. The figures below come from the same run.

| Block | Area | Extracted wiring | LVS |
|---|---|---|---|
| ota | 36553 um2 | 2416 fF | 27 devices and 7 ports match |
| storage_array | 14682 um2 | 733 fF | 118 devices and 13 ports match |

The OTA's input pair is a common centroid, ABBA over BAAB in two rows of
eight 125 um fingers a side with a dummy at each end of each row. The top
sources, the PMOS and NMOS cascodes and the folding sinks are interdigitated
pairs, and the two folding branches are routed alike, so fold1 and fold2
differ by less than 1 fF. No check covers the centroid, because a
capacitance-only extraction with random mismatch shows no gradient.

The storage array is a row of eight identical entries at a 32.34 um pitch,
each a switch, its dummy and a 31.5 um square MIM capacitor, translated and
never mirrored. The CTRL bus runs once along the row on met3, about 258 um
from the bus dummy to entry 7, and the kit buffers, the idle logic, the bus
dummy and the preset switch sit at the left end. Every port and ENTRY0 to
ENTRY7 are labelled on metal in the top cell. The bus measures 231 fF
with its 50 fF next-stage load in the array bench at the typical corner, of which
about 36 fF is junction that Magic gives the shorted bus dummy twice (see the
design note on the dummies' extracted junctions), so the extracted
held-window residuals are pessimistic.

![OTA layout](doc/img/ota_layout.png)

![Storage array layout](doc/img/storage_array_layout.png)

## 4. Pins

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
| SEL[7:0], PRESET, OTA_EN | internal | sequencer to analog core, through kit buffers |

## 5. Operation

After reset every select, PRESET and OTA_EN are low. CAL_START starts the
preset, in which each entry in turn is joined to the preset level for
PRESET_CYCLES. The sequencer then selects each code from 7 down to 0, drives
CODE with it, waits SETTLE_CYCLES with the OTA disabled and enables the OTA for
LOCK_CYCLES. Every select is low for one cycle between two entries. After code
0 CAL_DONE rises and the sequencer follows CODE_IN with the same break and
settle at each change, and keeps the selected entry refreshed.

A new CODE_IN is taken only after OTA_EN has been high for MIN_REFRESH_CYCLES.
Faster code changes are held off, because each visit shares the 0.18 pF bus with
a 2 pF entry and would otherwise average the stored corrections. The code that
ends a refresh is the one selected next, even if CODE_IN moves during the break.

The sequencer parameters are listed below.

| Parameter | Default | Cycles of 20 ns |
|---|---|---|
| PRESET_CYCLES | 3 | preset of one entry |
| SETTLE_CYCLES | 2 | OTA disabled after each select |
| LOCK_CYCLES | 20 | lock dwell of each code in calibration |
| MIN_REFRESH_CYCLES | 15 | least refresh before a new CODE_IN is taken |

The reference LO phase is set once, at the typical corner. With the bench's PA
the loop locks where FB lags REF_P by 90 degrees.

## 6. Verification

### 6.1 Set-up and commands

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim,
Icarus Verilog 13, the SKY130 kit under PDK_ROOT, KLayout's Python module (the
interpreter in PYTHON_EXE), and Python 3 with NumPy, pytest and Matplotlib.
Only SIGNOFF PASS from `signoff run` is signed off. pytest is taken from
Debian's python3-pytest package. Two commands do all the work on a fresh
machine:

```
make sim     # whole loop at the typical corner, residual phase of every code
make test    # layouts, unit tests, sequencer testbench, signoff run of every
             # configuration in signoff/, pending list
```

`.ci/run` installs the Debian packages and runs `make test`. The configuration
signoff/wanlock.toml holds every row of the loop, and signoff/ota.toml and
signoff/storage_array.toml hold the drawn blocks' DRC, LVS, extraction and
their one row each. `make layout` writes the GDS files, `make pictures` the
layout PNGs, and `make crossed` reruns the short benches at the crossed
corners outside CI and rewrites doc/crossed-corners.md.

### 6.2 Benches

Each bench is a plain ngspice deck in benches/, and a Python script reads its
waveforms where meas is not enough. The measurement code is in measure/ and is
tested in tests/. The table below gives the CPU time of one run of each bench,
with the OTA and the storage array extracted.

| Bench | Runs | CPU minutes a run | Plan |
|---|---|---|---|
| loop | 3 corners | 14.6 to 14.8 | 10 |
| step | 3 corners | 3.7 to 4.1 (3.4 to 3.9 alone) | 3 |
| offset | 40 seeds at slow, in two configurations | 0.13 to 0.29, 7.6 for the 40 | 0.5 for the 40 |
| shifter | 3 corners | 0.2 | 2 |
| droop | fast, in two configurations | 0.6 to 0.8 | 3 |
| startup | 3 corners | 0.1 | 1 |
| window | 3 corners | 0.6 to 1.0 | |
| array | 3 corners | 0.1 | |
| follower | 3 corners | 1.3 to 1.5 | |

The figures are the wall time of each run in the CI run of 5d2d6ee, where
eight runs shared the eight cores, so each is close to its CPU time. The
figures in parentheses were measured alone with `time`. The whole `make test`
took 17 minutes on 8 cores and 80 CPU minutes, which comes to about 40
minutes on a 2-core machine. The fault reruns took 14 s (shifter) and 3 s
(array layout).

The loop bench runs with reltol 2e-3, chgtol 1e-13 and a 30 ps step limit,
because at the default tolerances ngspice rejects about a third of its time
points whenever an XSPICE instance is in the circuit, as the d_cosim sequencer
needs. At the typical corner these settings hold every window of codes 3 to 7
within 0.033 deg of a run at a 20 ps limit and the default tolerances (see the
design note on the whole-loop run time). The step bench drives the selects
from sources through the core's kit buffers, because its rows measure the loop
and not the logic.

### 6.3 Crossed corners

Each block's short bench was also run outside CI at the crossings that the
specification's ranges allow (slow transistors hot, fast transistors at low
supply and cold, sf and fs, and the passives against the transistors).
doc/crossed-corners.md gives the table. Every row holds at every crossing
except the margin on the detector's null, which reaches -0.76 deg at fast
transistors and cold against 0.5 deg (schematic, runs of 9cab2d0). The offset row itself holds there, and
the miss is listed as pending.

### 6.4 Open items

signoff/pending lists every row that is not met yet, with its best figure, and
every part of the specification that is not built yet: the Verilog-A model,
the sequencer's OpenROAD flow and its command bench, and the model and logic
faults. CI prints the list.

## 7. Documents

doc/design_review.rst keeps the review findings and the test that covers each.
doc/notes/ holds one short note for each design failure met, with its cause and
fix. The plots in doc/img/ are written by scripts/plots.py from the run named in
their title, and the layout pictures by scripts/layout_png.py from the GDS
files.
