# Reference phase outside the shifter range

With the reference at 0 degrees the quadrature points lay outside the shifter's range, so the loop could not find a null.

Fix: the reference is set once, at the typical corner, to 140 degrees. Code 7 then locks near 0.50 V on the bus and code 0 near the other side of VREF.
