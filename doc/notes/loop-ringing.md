# Lock of code 7 rang

The first lock of code 7 at the typical corner overshot by about 30% and rang with a period near 160 ns. The loop crossed over near 10 MHz, while the OTA's current-mirror pole sat near 6 MHz and the detector hold pole near 20 MHz.

Fix: the OTA input pair got 17 kOhm of poly degeneration on each side, which halves Gm, and the folding sinks were cut from 270 um2 to 68 um2, which moves the mirror pole up about four times. The lock is now free of overshoot at the typical corner. The sinks' larger mismatch costs offset margin (39 of 40 seeds at the slow corner).
