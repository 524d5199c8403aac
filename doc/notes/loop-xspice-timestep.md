# Whole-loop runs four times slower with the sequencer

A 300 ns slice of the loop took 65 s with the d_cosim sequencer and its bridges, against 17 s with the same logic levels from plain sources. With any XSPICE instance present, about 30% of the time points were rejected, whether or not the logic moved, and the accepted steps averaged 24 ps against the 40 ps limit.

The cause was narrowed on a 350 ns slice at the typical corner. The counts did not move with the cosimulator (a Verilator image gave the same 14361 accepted and 5963 rejected points as Icarus), with the input bridge's thresholds, the output bridge's edges, a sine clock in place of the pulse, digital inputs from a d_source with no input bridge at all, itl4 (40), trtol (20), abstol or vntol. Each of reltol at 2e-3 and chgtol at 1e-13 removed part of them, and the two together removed all but 21 rejected points, with 9086 accepted, the same count as the same slice with the selects from plain sources. The trapezoidal method then stopped on a time step too small near 265 ns with the OTA and storage array extracted, which a 30 ps step limit cured.

Fix: the loop bench runs with reltol 2e-3, chgtol 1e-13 and a 30 ps step limit, and its record ends at 6.2 us. At the typical corner it took 14.9 CPU minutes, against 23.3 at the default tolerances with a 40 ps limit and 25.6 with a 20 ps limit. Against the 20 ps run, every window of codes 3 to 7 moved by at most 0.033 deg and the worst residual by 0.009 deg, while the 40 ps run at the default tolerances, with its rejected points, sat up to 0.16 deg away from both. The step bench has no XSPICE instance and keeps the default tolerances. The lock dwell was sized from the measured lock (LOCK_CYCLES 20), the refresh time to five time constants (MIN_REFRESH_CYCLES 15), KLU is used, and the revisits were cut to codes 3 to 7.
