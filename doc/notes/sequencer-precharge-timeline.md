# Code requests before the end of a longer calibration

The precharge phase adds three cycles to every code change (two precharge cycles and one release cycle), so a lock of one code takes 26 cycles in place of 23 and calibration ends 24 cycles later. In the sequencer bench around the model (typical parameters, Icarus image of the default RTL), CAL_DONE rises in cycle 241 after the first clock edge, at 4.83 us, where it rose at 4.35 us before. The CODE_IN timelines of the sequencer check deck, the model's loop deck and the loop bench were written for the old calibration, and their first changes after 4.36 us now arrive while the sequencer is still locking code 0. CODE_IN is first read at the end of that lock (4.82 us), so only the value held then and the changes after it are served. In the loop bench timeline every code 7 revisit of the alternation between 3 and 7 falls inside calibration.

A change in operation also takes at least 21 cycles (break, precharge, release, settle and the 15-cycle refresh) in place of 18, so a record whose requests are spaced by 18 cycles serves only part of them.

Fix: a timeline whose requests must all be served starts them after 4.82 us for the default cycle counts, and requests meant to be served one by one are spaced by at least 21 cycles. The sequencer check deck keeps its timeline, because its checks need only that the last request is served, and its short-age record (MAX_AGE_CYCLES of 100) never asks for codes 3 and 7 after calibration, so STALE rises one cycle after CAL_DONE and stays high to the end. The fall of STALE once every entry is refreshed is therefore checked in the Icarus testbench, not in the model record.
