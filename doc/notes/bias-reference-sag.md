# VREF sagged through the first locks

In the first whole-loop runs VREF fell from 0.528 V to 0.49 V during the preset and took more than 1 us to come back, so codes 7 to 5 were locked against a moving reference and read 4 to 9 degrees off at their first revisit. Two loads shared the ladder: the preset, which drew up to 8 pC from a cold array through VREF, and the detector, whose switches rectify a DC current into VCM, a tap of the same ladder.

Fix: the preset level (VPRE) and VCM now come from two 40 uA followers of the ladder, and the ladder drives only gates. VREF now stays within 0.2 mV through the calibration at the typical corner.
