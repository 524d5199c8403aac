# Reference ladder followed temperature

A ladder fed by the core current through a PNP and a poly resistor put too little weight on the base-emitter voltage. The LO bias moved from 0.80 V to 1.07 V between -40 C and 85 C.

Fix: the PNP resistor was cut to 5 um of res_high_po and the ladder current raised to about 230 uA, which balances the PTAT and base-emitter slopes. The LO bias is lifted above the flat node by a second 10 uA branch through a resistor. VREF now stays within 0.523 V to 0.535 V over the three corners.
