# Precharge follower in the model

The model carries the precharge follower as a transconductance from the sensed entry, plus its offset, onto the bus while PRECHARGE is high, limited to a slew current of each sign. The storage characterisation runs the follower of cells/precharge.spice on a 500 fF load at the corner and fits the parameters below.

| Parameter | Taken from | tt |
|---|---|---|
| pc_vos_lo, pc_vos_mid, pc_vos_hi | bus less entry at 0.30 V, VREF and 0.75 V, DC sweep | +8.8 mV, +2.3 mV, -1.9 mV |
| pc_gm | load over the 63 % time of a 10 mV step at VREF | 57 uS |
| pc_i_up, pc_i_down | steepest slope of a whole-window step each way, as the tanh limit | no limit found (linear) |
| q_pc_fall | bus step as PRECHARGE falls on the floating load | fitted at each corner |

## Transistor record with the precharge

With the sense and precharge lines added, the transistor record stopped at 295 ns with a timestep too small on the PRECHARGE source, under the default tolerances and a 40 ps step. It runs at the loop bench's options (reltol of 2e-3, chgtol of 1e-13, 30 ps step), which the record now uses.

## Release charge

The first run with the follower (worktree wt-model at 4a4d8fd plus the record options, tt, model against schematic transistors with the OTA and array extracted) gave model.agreement_deg of 0.509 deg, above the 0.5 deg row. The worst point was code 7 held after code 3, -0.160 deg on the transistors and -0.669 deg on the model. In the transistors the bus stood 2.1 mV above entry 7 at the end of the precharge and dropped by 3.6 mV as PRECHARGE fell, which the model did not do. With a release charge of -0.8 fC set by hand in the same model run the point came to -0.40 deg off and the figure to 0.40 deg.

Fix: the follower run also drops PRECHARGE on the floating load, and the model puts that charge (q_pc_fall) on the bus as PRECHARGE falls.

The sense node's own capacitance, which keeps the entry sensed last and shares it into the next, and the sense switches' charge are not modelled.

With the fitted release charge (-0.78 fC at tt) the model bench at 9170d75 gave model.agreement_deg of 0.400 deg and model.residual_max_deg of 1.528 deg at tt. The residual is set by code 7 held straight after code 0, the revisit that the loop sequence gained, where the model holds +1.53 deg even with the bus precharged.

## Fast corner

At the fast corner the same commit gives model.residual_max_deg of 1.697 deg and model.agreement_deg of 1.244 deg, which fails the 0.5 deg row. The held points agree within 0.44 deg (code 7 held after code 3, -0.096 deg on the transistors and -0.534 deg on the model), but one time constant into the first lock of code 3 the transistors read -10.02 deg and the model -11.26 deg. Before the precharge (6c250f9, no precharge in the core) the same point agreed within 0.05 deg at fast, so the first precharge after the preset phase starts code 3's lock from a different level in the model. That precharge, the sense node and the follower's state before its first use are the first things to compare.

The cause was the follower's first sense after power-up, which took about 32 fC from entry 3 on the transistors and nothing in the model. The model now carries that charge, as described in the note on the first sense of the precharge follower.
