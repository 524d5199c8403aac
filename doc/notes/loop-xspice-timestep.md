# Whole-loop runs four times slower with the sequencer

A 300 ns slice of the loop took 65 s with the d_cosim sequencer and its bridges, against 17 s with the same logic levels from plain sources. With any XSPICE instance present, about 30% of the time points were rejected, whether or not the logic moved, and the accepted steps averaged 24 ps against the 40 ps limit.

The cause was narrowed on a 350 ns slice at the typical corner. The counts did not move with the cosimulator (a Verilator image gave the same 14361 accepted and 5963 rejected points as Icarus), with the input bridge's thresholds, the output bridge's edges, a sine clock in place of the pulse, digital inputs from a d_source with no input bridge at all, itl4 (40), trtol (20), abstol or vntol. Each of reltol at 2e-3 and chgtol at 1e-13 removed part of them, and the two together removed all but 21 rejected points, with 9086 accepted, the same count as the same slice with the selects from plain sources.

Fix: both whole-loop benches run with reltol 2e-3 and chgtol 1e-13, which takes the slice from 55 s to 25 s. The loop bench at the typical corner gave residuals that moved by less than the limit given in the README's run-time table against a run with the default tolerances. The lock dwell was sized from the measured lock (LOCK_CYCLES 20), the refresh time to five time constants (MIN_REFRESH_CYCLES 15), KLU is used, and the revisits were cut to codes 3 to 7.
