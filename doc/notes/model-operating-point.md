# Model start with floating storage nodes

The first model had no DC path on CTRL, the bus or a deselected entry, and gave them one through a conductance gated by analysis("static"). A plain .op converged, but the operating point before a transient did not, because that gating is false there in ngspice's OSDI interface. Gmin and source stepping failed, the run fell back to a transient operating point, and CTRL started at 7e19 V in a bare test deck.

Fix: each entry leaks to its level at rest through the junction conductance that the storage characterisation fits (3.3 pS at the typical corner, mostly the simulator's gmin across the entry's junctions, as in the transistor runs), and CTRL has 1 pS to its own level at rest. The operating point then converges in every model deck, and the entries and the bus start where the transistor core rests (36 mV and 66 mV at the typical corner).
