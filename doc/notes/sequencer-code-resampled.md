# Alternating codes never reached code 3

With CODE_IN alternating between 3 and 7 every three clocks, the loop bench revisited code 7 four times and code 3 never. The sequencer left a refresh because CODE_IN differed from CODE, then sampled CODE_IN again in the break, by which time it had often gone back to the code just left.

Fix: the code that ends the refresh is registered and selected after the break. The Icarus testbench now checks that the entry selected is the CODE_IN that ended the refresh.
