# Step overshoot at the slow corner

Once VCM and the preset level were buffered, the 30 degree step at the slow corner overshot by 20.5%, against 11.5% in the run before the change and a limit of 20%. The typical and fast corners gave 12.6% and 7.1%. At the slow corner the shifter slope is highest (555 deg/V) while the OTA's mirror pole and the detector's hold pole are lowest, so the loop has the least phase margin there, and the OTA slews for about 45 ns of the step.

Three attempts were made, all with the step bench at the slow corner. Attempt 1 is the record above.

Attempt 2 removed the OTA's input degeneration, which the offset spread needed (see the note on the offset spread at the slow corner), and placed a poly resistor between the node that joins the OTA output and the shifter input and the array's CTRL port. The shifter then sees the OTA current times the resistor at once, a zero that adds phase lead. At full OTA current (Gm near 33 uS) the loop without the resistor held a limit cycle of about 2 degrees after the step. With 3.2 kOhm, 6.4 kOhm and 15 kOhm the overshoot was 32.6%, 24.0% and a limit cycle near 13 MHz. The last resistor makes the proportional gain larger than one, so the loop crosses over near the detector's hold pole.

Attempt 3 lowered the OTA's bias to 0.6 and 0.75 of its first value, which keeps the ratio of the sinks' gm to the pair's, so it costs no offset. The results are listed below (schematic, source-driven step bench).

| OTA bias | Filter | Overshoot | Settling |
|---|---|---|---|
| 0.6 | 3.2 kOhm | 23.3% | 549 ns |
| 0.6 | 6.4 kOhm | 17.8% | 489 ns |
| 0.6 | 8 kOhm | 17.5% | 471 ns |
| 0.75 | 6.4 kOhm | 19.9% | 389 ns |
| 0.75 | 8 kOhm | 18.8% | 318 ns |

Fix: 0.75 of the first bias and 8 kOhm. The lower bias buys less than 1.5% of overshoot for 150 ns of settling, which code 3 needs inside its lock dwell. With the OTA and the storage array extracted, the step at the slow corner then overshot by 18.9% and settled in 389 ns.

Part of every figure above was the bench PA's own error (see the note on the phase read through the bench PA). Once its limiter knee was widened, the same design overshoots by 12.1% at the slow corner, 10.9% at the typical and 11.0% at the fast, and settles in 218 ns at the slow corner (CI run of 5d2d6ee, OTA and array extracted). The 15% aimed at is met.
