# Enable charge over its bound with the OTA extracted

The window bench puts 55.7 fC on a bus held at a window end when OTA_EN rises at the fast corner, 50.0 fC at the typical corner and 40.1 fC at the slow corner, against a bound of 50 fC, with the OTA extracted. The schematic of the same OTA gives 16 fC to 20 fC at every crossed corner. When disabled, the output branch is parked on the mirror node near 0.65 V, so enabling it against a bus at 0.30 V moves the branch node and the folding node behind it by up to 0.35 V. The extraction puts 44 fF of wiring on the branch node and about 145 fF on each folding node, two thirds of it the coupling of the input pair's 125 um straps to the folding nodes. That added capacitance is the likely source of the extra charge, but it has not been split by a run.

Fix: not found yet. The row is listed in signoff/pending with this figure. A shorter branch route and straps that do not run over the folding nodes are the first things to try in the OTA's layout script.
