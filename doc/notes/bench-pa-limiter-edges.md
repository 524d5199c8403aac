# Phase read through the bench PA wobbled by a degree

With the step bench driven from sources and run with the trapezoidal method at loosened tolerances (reltol 2e-3, chgtol 1e-13), the phase of FB against REF_P wobbled by about 2.5 degrees peak to peak with a 40 ns period, before the step as well as after it, while CTRL stayed flat to 0.1 mV. The settling figure never entered its 1 degree band. 40 ns is 1000 steps of 40 ps and 36 carrier cycles, so the error repeated with the beat of the time grid against the carrier. The bench PA's limiter switched its 46 mA within 20 mV of input, about 12 ps, so each edge fell somewhere inside one time step and the tank integrated it a few picoseconds early or late. The same error sat, smaller, in the earlier gear and cosimulated runs, and at the default tolerances the trapezoidal run stopped on a time step too small at 365 ns.

Fix: the limiter's knee was widened to 100 mV, which still limits the 0.6 V buffer swing. In the same loosened run the wobble fell to 0.17 degrees peak to peak, and the step at the slow corner (OTA and storage array extracted) overshot by 12.2% and settled in 218 ns, against 16.3% and no settling with the sharp knee. At the default tolerances the step bench now runs through, with 12.1% and 218 ns. This is a bench model, so the IP is unchanged, but every whole-loop figure before the fix carries part of the error.
