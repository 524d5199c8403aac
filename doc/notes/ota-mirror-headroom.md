# OTA top mirror out of headroom

A pfet_01v8 top mirror needed 1.16 V of threshold at the slow corner, which left the mirror node near 0.22 V.

Fix: the mirror moved to the NMOS folding sinks, and the PMOS devices became fixed current sources.
