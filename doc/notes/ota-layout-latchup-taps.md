# OTA input pair failed the latch-up tap distance

The first drawn input pair had its well taps only between its two rows and around its outside. Magic's full rules flagged 48 places of LU.3, because the middle of each 125 um finger was more than 15 um from an N-tap.

Fix: each row of the pair has a tap strip along both of its ends, parallel to the fingers, and every other row has a tap strip in each gap between islands, so no diffusion is more than half a row (about 10 um) from a tap.
