# Entry capacitance 4% high with a full met4 top plate

The first MIM probe cell had a via3 field over the whole capm and met4 over all of it. Magic's extraction gave 88 fF of wiring from the top plate to the bottom plate on top of the 2 pF device, because it counts met4 over capm as overlap with met3.

Fix: the top plate is contacted by one row of via3 along its lower edge, under a 0.33 um met4 strip. The extracted wiring of each entry fell to about 11 fF.
