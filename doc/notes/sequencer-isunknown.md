# Unknown check misread in Icarus

Icarus 13 returned 1 from $isunknown for known values when given a concatenation inside a function or $display, so the reset test failed a clean design.

Fix: the testbench tests (^{...}) === 1'bx instead.
