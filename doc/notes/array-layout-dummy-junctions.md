# Shorted dummies carry the whole bus's junction in the extraction

In the extracted storage array, the bus dummy XDB (drawn W=4, 1.16 um2 of drain and of source) has its source on CTRL with 28.42 um2 and 202.38 um of perimeter. That is the diffusion of the whole CTRL net (eight switch drains, the preset switch and XDB itself), while every switch keeps its own 2.9 um2 as well. Magic gives a device whose source and drain are one net a terminal with no area and then fills it with the net's total. The entry dummies XD0 to XD7 get the same treatment on their ENTRY nets (6.38 um2 in place of 1.74 um2).

Fix: none was found in the layout, since every shorted dummy here is extracted this way. The extraction therefore holds about 26 um2 and 185 um of junction on the bus that the silicon does not have, about 36 fF at 0.5 V by an ngspice estimate at the typical corner, and the held-window residual and the hold droop it gives are pessimistic by that much. With the drawn areas restored in a copy of the netlist, the droop at the fast corner fell from 0.087 deg to 0.048 deg, the schematic figure.
