# Long random record slowed by its code sources

The first long random record drove CODE_IN from three PWL sources of about 2100 steps each. A 100-change record took 18 s, but the 2100-change record had used 28 CPU minutes when it was stopped, far beyond the 21 times that the length alone explains, because ngspice searches a PWL from its first point at every time point.

Fix: the record writes the code sequence to a file that an XSPICE digital source plays into a DAC bridge. The 100-change record gives the same residuals to 1e-7 deg either way.
