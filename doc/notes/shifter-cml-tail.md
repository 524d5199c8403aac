# CML tail in triode at the slow corner

An nfet_01v8 CML pair needed 0.93 V of gate-source voltage at the slow corner, which left its tail at 0.18 V.

Fix: an lvt pair.
