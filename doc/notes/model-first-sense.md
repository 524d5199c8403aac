# First sense of the precharge follower in the model

## 1. Follower on CTRL

The precharge follower drives CTRL, the shifter's and OTA's side of the 8 kOhm filter, and a 0.2 pF MIM capacitor holds CTRL to VSS. The model's follower now compares the sensed entry with CTRL and drives CTRL, and its release charge (q_pc_fall) lands on CTRL. The storage decks copy the core around the filter, so they connect the follower to CTRL and carry the capacitor. The fitted c_ctrl rises from about 36 fF to about 217 fF at the fast corner, and its plausible range is now 150 fF to 500 fF, so that a deck without the capacitor fails.

With only that change (model bench, fast, worktree wt-model2 at fca1323 plus the change, model against schematic transistors with the OTA and array extracted), code 7 held straight after code 0 reads -0.59 deg on the model, against +1.5 deg before, and model.residual_max_deg falls from 1.70 deg to 0.65 deg. The old model drove the bus side through a CTRL of 36 fF, which no longer matches the core. The agreement got worse, from 1.24 deg to 2.60 deg, at the point one loop time constant into the first lock of code 3 (-8.69 deg on the transistors, -11.29 deg on the model).

## 2. Cause

The sense node and the follower's input rest at the entries' rest level (about 20 mV) from the operating point on, which lies below the range the follower's output can reach. The transistor record shows entry 3 falling from 494.0 mV to 476.7 mV during its first sense at 205 ns, while the model's entry stayed at 494.0 mV. Code 3 therefore started its lock 17 mV lower on the transistors, and the time-constant point, read at the transistors' own time, fell in a different part of the lock. Later senses find the follower at a level it follows and move their entry by less than 0.5 mV in the same record (entry 7 at 725 ns and 1565 ns, entry 3 at 1145 ns), although the sense node itself stands up to 190 mV from the new entry.

The same drop, 17.4 mV, appears in a block run of the follower alone, cold, sensing a capacitor of the fitted entry size at the preset level.

## 3. Fix

The storage characterisation runs that block case at the corner (the follower cold, entry 3 at VPRE, SENSE3 and PRECHARGE high for 40 ns, then released) and keeps the entry's charge change as q_sense_cold. The model carries a state that is 0 at the operating point and rises to 1 during the first sense, and takes q_sense_cold from the sensed entry as it rises, so that only the first sense after power-up pays it. The values fitted at each corner are given below.

| Corner | q_sense_cold (fC) |
|---|---|
| fast | -32.6 |

The model bench with the fix (wt-model2 at 9d2e899, model against schematic transistors with the OTA and array extracted) gave the figures below.

| Corner | Point | Transistors (deg) | Model (deg) |
|---|---|---|---|
| fast | one time constant into the lock | -8.69 | -8.59 |
| fast | end of the lock dwell | -0.75 | -0.65 |
| fast | code 3 held after code 7 | -0.68 | -0.63 |
| fast | end of the revisit | -0.75 | -0.65 |
| fast | code 7 held after code 3 | -0.25 | -0.60 |

This gives model.agreement_deg of 0.348 deg and model.residual_max_deg of 0.649 deg at the fast corner. The worst point is now code 7 held after code 3. Entry 7 moves by -0.3 mV during its second sense on the transistors, which the model leaves out together with the sense switches' leakage.

## 4. Typical corner, open

The same commit at tt gave model.residual_max_deg of 0.653 deg and model.agreement_deg of 0.721 deg, which fails the 0.5 deg row. One time constant into the lock the transistors read -9.96 deg and the model -10.68 deg. The first sense moved entry 3 by -5.0 mV on the transistors (q_sense_cold fitted at -11.0 fC), but the model's entry did not move. The priming state had already risen at the operating point, because the tanh tail of an idle sense line (about 1e-16 at 1.8 V) outweighed its leak, while at 1.98 V it did not.

Fix: the priming rate uses the sense level less 0.01, clipped at zero. No bench has yet been run on this fix.
