# Shifter bench read unsettled points

Sine sources charge the LO coupling capacitors to their time-zero values at the operating point, and sweeping inward from a window end left points unsettled.

Fix: a 40 ns pre-roll, 10 kOhm LO bias resistors, and sweeps that step outward from VREF in two runs.
