# Q weight larger at the top of the window

The control tail at L=0.5 gained current as its node followed CTRL upward, so the Q weight was 4% to 5% larger at the top of the window.

Fix: L=4 for the reference, control-tail and I-sink devices.
