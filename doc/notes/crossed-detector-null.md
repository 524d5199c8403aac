# Detector null at the fast transistor crossings

At the crossed corners, a single offset run without mismatch put the null of the detector and OTA at -0.76 deg at ff, 1.98 V and -40 C and at -0.54 deg at sf, 1.80 V and 27 C, against a margin of 0.5 deg (the same bound as the mean of the offset seeds at the slow corner). Nearly all of it is the detector's own null, which scales with the switch conductance over the hold capacitance and so is largest with fast NMOS and cold. Note that the kit's sf corner is the one with fast NMOS.

Attempt 1: 4 pF hold capacitors in place of 2.5 pF took the null to -0.54 deg at ff_cold and -0.40 deg at sf, but slowed the hold pole, and the 30 degree step at the slow corner (OTA and array extracted) overshot by 17.3% against 12.2%.

Fix: not found yet. The 2.5 pF capacitors stay, because the step margin is worth more than the null at a crossing where the offset row still holds (the null is 0.76 deg of the 2 deg window). The miss is listed in signoff/pending.
