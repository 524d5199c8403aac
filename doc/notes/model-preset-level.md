# Entries left below VPRE after their preset

In the first agreement record at the typical corner, entry 3 held 0.489 V after its three-cycle preset, 44 mV below VPRE (0.532 V), and the model, whose preset switch led to an ideal level, started code 3 about 10 deg away from the transistors. Every whole-loop run starts with the array cold (36 mV on each entry), and a preset draws about 1 pC from the 10 pF on VPRE, whose follower recovers through 6.4 kOhm and its 38 uA tail.

Fix: the model carries VPRE as a node of its own, 9.8 pF behind a follower of 6.4 kOhm limited to its tail current, all three taken from the bias block at the corner, and starts every entry at its level at rest.
