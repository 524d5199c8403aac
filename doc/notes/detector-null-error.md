# Detector null error grew with switch width

The hold ripple lags the feedback, so the null error scales with switch width over hold capacitance: 1.3 deg with W=4 against about 0.5 deg with W=1.

Fix: W=1 switches with 2.5 pF on each side, traded against the hold time constant (14 ns at the slow corner).
