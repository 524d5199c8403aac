# Phase read through the bench PA wobbled by a degree

With the step bench driven from sources and run with the trapezoidal method, the phase of FB against REF_P wobbled by about 2.5 degrees peak to peak with a 40 ns period, before the step as well as after it, while CTRL stayed flat to 0.1 mV. The settling figure never entered its 1 degree band. 40 ns is 1000 steps of 40 ps and 36 carrier cycles, so the error repeated with the beat of the time grid against the carrier. The bench PA's limiter switched its 46 mA within 20 mV of input, about 12 ps, so each edge fell somewhere inside one time step and the tank integrated it a few picoseconds early or late. The same error sat, smaller, in the earlier gear and cosimulated runs.

Fix: the limiter's knee was widened to 100 mV, which still limits the 0.6 V buffer swing. The wobble fell to 0.17 degrees peak to peak, and the step at the slow corner (OTA and storage array extracted) overshot by 12.2% and settled in 218 ns, against 16.3% and no settling in the same run with the sharp knee. This is a bench model, so the IP is unchanged, but every whole-loop figure before the fix carries part of the error.
