# Edge charges of the model taken from falling edges only

The model's select and enable charges were fitted from falling edges and given back with the opposite sign on rising ones. On the floating core at the typical corner, a rising select leaves the joined entry and bus with +0.13 fC at 0.30 V, VREF and 0.75 V alike, where the falling-edge charges turned round gave +2.6 fC, +0.13 fC and -1.0 fC. Enabling the OTA on a selected entry moves the joined node toward the parked branch level (0.570 V), by +34 fC at 0.30 V and -21 fC at 0.75 V, where the turned-round falling charge gave -1.4 fC and +4.1 fC. The fitted off conductance was negative at two corners.

A third edge was missing altogether. The preset switch has no dummy, and PRESET falling with its select dropped the floating bus by about 50 mV in the transistor record (-11 fC at the typical corner), against 3 mV in the model. Code 3 then started its lock 5.2 mV above the transistors, which alone moved the time-constant point of the agreement record by about 2 deg.

Fix: the storage characterisation runs every edge on the floating core (select falling and rising, OTA_EN falling and rising, PRESET falling) at 0.30 V, VREF and 0.75 V, or at VPRE for the preset. The model keeps the falling charges as plain charges and adds each rising edge's difference from them through a lagged copy of the select sum or of OTA_EN, so that ddt() stays on plain charge expressions. The OTA output branch is a node of its own, parked on the mirror level (v_park, with its small change under drive) while OTA_EN is low and joined to CTRL while it is high, which also removes a ddt() that was multiplied by the enable. An off conductance that fits negative is set to zero and the junction term is fitted alone.

The agreement record of the model bench (worktree wt-model at 36cb704, model against schematic transistors with the OTA and array extracted) gave the figures below.

| Corner | Point | Transistors (deg) | Model (deg) |
|---|---|---|---|
| tt | one time constant into the lock | -10.93 | -11.38 |
| tt | end of the lock dwell | -0.69 | -0.52 |
| tt | code 3 held after code 7 | -3.91 | -3.81 |
| tt | end of the revisit | -0.70 | -0.53 |
| tt | code 7 held after code 3 | +3.84 | +3.63 |
| fast | one time constant into the lock | -10.53 | -10.48 |
| fast | end of the lock dwell | -0.75 | -0.65 |
| fast | code 3 held after code 7 | -4.33 | -4.37 |
| fast | end of the revisit | -0.75 | -0.66 |
| fast | code 7 held after code 3 | +4.03 | +3.94 |

The worst point gives model.agreement_deg of 0.451 deg at tt and 0.097 deg at fast, against 0.184 deg and 0.451 deg before, and model.residual_max_deg is 0.857 deg at tt and 0.796 deg at fast. At tt the time-constant point is the worst. With the enable's rising charge set back to the turned-round falling charge, the same point reads -10.70 deg, so the transistors sit between the two, and the OTA's edge under full drive is not what the charge at rest gives.
