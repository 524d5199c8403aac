# Shifter follower out of headroom

At the top of the window at the slow corner the follower's current source ran out of headroom (1 mV of margin) and steering stalled.

Fix: a wider follower, for less source-gate voltage, and a W/L of 16 source at 10 uA.
