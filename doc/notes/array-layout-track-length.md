# Hold step differed between entries

With each select track cut at its own entry, the gate and dummy tracks of entry 0 carried about 13 fF and 11 fF of wiring and those of entry 7 about 65 fF and 47 fF. The select edges of the near entries were faster, and at the fast corner the revisit step of entry 1 was 1.45 mV against 1.01 mV for entry 7 (the droop bench on the extracted array, and a copy of it that uses entry 7 in place of entry 1).

Fix: every gate and dummy track runs the whole row, and a VSS guard track lies outside the outer two, so each select net sees 57 fF to 68 fF. The steps are now 1.07 mV for entry 1 and 1.00 mV for entry 7.
