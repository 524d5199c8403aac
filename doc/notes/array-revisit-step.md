# Revisit step of 7 mV

With dummy switches on the entries alone, a revisit still moved the entry by about 7 mV (2.8 deg), because on reselection the switch takes its whole channel charge from the bus and the entry together.

Fix: a shared bus dummy, on only while no entry is selected, gives the charge back, and the entry dummies were widened to W=6. The hold step is now about 1 mV.
