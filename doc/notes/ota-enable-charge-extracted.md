# Enable charge over its bound with the OTA extracted

The window bench put 55.7 fC on a bus held at a window end when OTA_EN rose at the fast corner, 50.0 fC at the typical corner and 40.1 fC at the slow corner, against a bound of 50 fC, with the OTA extracted (main at b31cf08). The schematic of the same OTA gave 16 fC to 20 fC. The worst case at every corner is the bus held at 0.30 V, the end farthest from the parked branch.

## Cause

The charge was split by rerunning the bench's charge run at the fast corner with the OTA's inner nodes saved, once with the extracted OTA and once with the schematic in its place. The table below lists what was seen.

| Run (fast, bus at 0.30 V) | Charge (fC) | en_b behind EN (ps) | Mirror dip (mV) | Folding node step (mV) |
|---|---|---|---|---|
| schematic | 17.7 | 42 | 1 | 7 |
| extracted | 55.7 | 166 | 12 | 7 |
| extracted, park NMOS removed | 29.0 | 155 | 1 | 7 |
| extracted, inverter four times wider | 31.0 | 68 | 3 | 7 |

The folding nodes hardly move, so their wiring is not the cause. At the fast corner the mirror node, and with it the parked branch, sits at 0.54 V, so the branch steps by 0.24 V. The output NMOS switch closes as EN rises, but the park NMOS switch opens only as en_b falls. The extracted en_b net runs through all four rows of the cascode and folding devices, and the minimum inverter (1 um and 0.5 um) drives it 166 ps late. For that time the bus pulls the mirror node through both switches. The mirror node carries the gates of the folding sinks, so its dip of 12 mV comes back over about 30 ns as a current into the bus, which the bench counts against the enabled level (11 fC of the 55.7 fC arrived later than 10 ns after the edge).

## Fix

The enable inverter is four times wider (XMINP 4 um, XMINN 2 um, both at 0.15 um), which brings en_b within about 70 ps of EN on the drawn wiring. Nothing else in the OTA changed. The table below lists the window bench with the OTA extracted, on commit 3fa8dc1.

| Corner | enable_charge (fC) | Before (fC) | window_low (V) | window_high (V) |
|---|---|---|---|---|
| fast | 31.1 | 55.7 | 0.048 | 1.322 |
| tt | 28.9 | 50.0 | 0.038 | 1.096 |
| slow | 32.3 | 40.1 | 0.155 | 0.866 |

The schematic with the wider inverter gives 17.1 fC at the fast corner. Most of the 14 fC left between schematic and extraction is the branch node's own wiring of about 42 fF stepping by 0.24 V. Parking the branch on VREF would not reduce it at the fast corner, because the mirror node already sits near 0.54 V there.
