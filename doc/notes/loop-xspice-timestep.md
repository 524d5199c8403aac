# Whole-loop runs four times slower with the sequencer

A 300 ns slice of the loop took 65 s with the d_cosim sequencer and its bridges, against 17 s with the same logic levels from plain sources. With any XSPICE bridge present, about 30% of the time points were rejected, whether or not the logic moved. ngspice options (trtol, itl4, irreversible, delay) did not change it.

Fix: none in the simulator. The lock dwell was sized from the measured lock (LOCK_CYCLES 20), the refresh time to five time constants (MIN_REFRESH_CYCLES 15), KLU is used, and the revisits were cut to codes 3 to 7.
