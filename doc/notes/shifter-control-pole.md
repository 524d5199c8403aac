# Slow shifter control path

Large gates in the control pair and the Q-tail mirrors put a pole near 7 ns in the control path.

Fix: a W=40 pair and L=0.25 Q-tail mirrors bring it to about 2 ns.
