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
| ota | cells/ota.spice | pfet_01v8_lvt pair of 1000 um2 with poly degeneration, folded cascode, output current limited to the tail, enable |
| storage_array | cells/storage_array.spice | eight 2 pF cap_mim_m3_1 entries behind 10/0.5 switches, dummy switches, preset switch, kit buffers |
| phase_shifter | cells/phase_shifter.spice | control pair on CTRL and VREF, Q Gilbert cell steered through mirrors, fixed I cell, Q to I ratio 1.4 |
| cml_buffer | cells/cml_buffer.spice | lvt pair, 1.5 mA tail, 400 Ohm poly loads |
| wanlock | cells/wanlock.spice | analog core, OTA_EN kit buffer, route estimates from cells/wire_loads.spice |
| sequencer | rtl/sequencer.sv | preset, lock of codes 7 to 0, code following with a minimum refresh |

## 2. Results

The figures below come from the signoff runs in CI of commits 7e5cee6 and
9490182, which gave the same figures, on the
schematics with estimated wire loads (no block is drawn yet), at the corners tt
(1.80 V, 27 C), slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C). Each
figure is the worst over the corners the row names.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| function_tt, worst residual of the codes with at least 200 mV | at most 3 deg | 0.74 deg | tt | met |
| function, the same at every corner | at most 3 deg | 1.11 deg | slow | met |
| residual_low, lowest code with at least 200 mV (code 3) | at most 3 deg | 1.11 deg | slow | met |
| residual_full, code 7 | at most 3 deg | 0.51 deg | slow | met |
| residual_low_stretch | at most 1 deg | 0.74 deg | tt | met (stretch) |
| residual_full_stretch | at most 1 deg | 0.44 deg | tt | met (stretch) |
| offset, within 2 deg at 200 mV | 38 of 40 seeds | 38 of 40 | slow | met, no margin |
| lock_time, 30 deg step at code 7 | at most 600 ns | 233 ns | slow | met |
| lock_overshoot | at most 20% | 20.5% | slow | not met, pending |
| loop_stability, every corner | at most 20% | 20.5% (7.1% fast, 12.6% tt) | slow | not met, pending |
| hold_droop, 20 us at 85 C | at most 1 deg | 0.048 deg | fast | met on the schematic; the row asks for the extracted array |
| shifter_range | at least 45 deg | 53.9 deg | fast | met |
| shifter_amplitude | at most 3.5 dB | 0.55 dB | slow | met |
| supply_current | at most 5 mA | 2.94 mA | tt | met |
| bias_startup | at most 5 us | 2.79 us | slow | met |
| model_residual, model_agreement | | | | the model is not built yet |
| sequencer_bench, sequencer_reset, flow_* | | | | the flow and its bench are not built yet |

The project adds rows of its own, listed below.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| window_low, OTA writes the window bottom | at most 0.30 V | 0.096 V | slow | met |
| window_high, OTA writes the window top | at least 0.75 V | 0.88 V | slow | met |
| enable_charge, OTA enable edge on the bus | at most 50 fC | 22.5 fC | fast | met |
| array_pattern, entries read more than 2 mV off | 0 | 0 | every corner | met |
| step_return, phase after the step against the lock before it | at most 1 deg | 0.07 deg | slow | met |

The residual phase of every code at the typical corner, from the same run, is
given below. Codes 0 to 2 give less than 200 mV of feedback and are shown only.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| feedback (mV) | 59 | 119 | 178 | 238 | 297 | 356 | 415 | 474 |
| residual (deg) | 2.02 | 0.01 | 0.01 | 0.74 | 0.12 | 0.27 | 0.24 | 0.44 |

The curves below were written from the raw files of that run.

![Residual phase and CTRL bus through calibration and revisits](doc/img/loop_tt.png)

![Phase shifter phase and amplitude across the write window](doc/img/shifter_tt.png)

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
| SEL[7:0], PRESET, OTA_EN | internal | sequencer to analog core, through kit buffers |

## 4. Operation

After reset every select, PRESET and OTA_EN are low. CAL_START starts the
preset, in which each entry in turn is joined to the preset level for
PRESET_CYCLES. The sequencer then selects each code from 7 down to 0, drives
CODE with it, waits SETTLE_CYCLES with the OTA disabled and enables the OTA for
LOCK_CYCLES. Every select is low for one cycle between two entries. After code
0 CAL_DONE rises and the sequencer follows CODE_IN with the same break and
settle at each change, and keeps the selected entry refreshed.

A new CODE_IN is taken only after OTA_EN has been high for MIN_REFRESH_CYCLES.
Faster code changes are held off, because each visit shares the 0.14 pF bus with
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

## 5. Verification

### 5.1 Set-up and commands

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim,
Icarus Verilog 13, the SKY130 kit under PDK_ROOT, and Python 3 with NumPy,
pytest and Matplotlib. Only SIGNOFF PASS from `signoff run` is signed off.
pytest is taken from Debian's python3-pytest package. Two commands do all the
work on a fresh machine:

```
make sim     # whole loop at the typical corner, residual phase of every code
make test    # unit tests, sequencer testbench, signoff run, pending list
```

`.ci/run` installs the Debian packages and runs `make test`.

### 5.2 Benches

Each bench is a plain ngspice deck in benches/, and a Python script reads its
waveforms where meas is not enough. The measurement code is in measure/ and is
tested in tests/. The table below gives the CPU time of one run of each bench.

| Bench | Runs | CPU minutes a run | Plan |
|---|---|---|---|
| loop | 3 corners | 28 to 30 | 10 |
| step | 3 corners | 7.4 to 10.3 | 3 |
| offset | 40 seeds at slow | 0.11, 4.4 for the 40 | 0.5 for the 40 |
| shifter | 3 corners | 0.26 | 2 |
| droop | fast | 0.6 | 3 |
| startup | 3 corners | 0.07 | 1 |
| window | 3 corners | 0.4 to 0.7 | |
| array | 3 corners | 0.1 | |

The whole signoff run took 25 to 32 minutes on 8 cores in CI, and the fault rerun 17
seconds. The loop and step benches run three to four times over their plan,
because ngspice rejects about a third of its time points whenever an XSPICE
bridge is in the circuit, as the d_cosim sequencer needs. The offset bench
needs 250 ns a seed for the OTA's mirror pole to settle.

### 5.3 Open items

signoff/pending lists every row that is not met yet, with its best figure, and
every part of the specification that is not built yet: the drawn OTA and
storage array, the Verilog-A model, the sequencer's OpenROAD flow and its
command bench, and the layout, model and logic faults. CI prints the list.

## 6. Documents

doc/design_review.rst keeps the review findings and the test that covers each.
doc/notes/ holds one short note for each design failure met, with its cause and
fix. The plots in doc/img/ are written by scripts/plots.py from the run named in
their title.
