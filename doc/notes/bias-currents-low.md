# Bias currents 27% low

The 5:1 output mirrors gave 7.35 uA at typical against the 10 uA of the interface, because the receiving diodes hold the mirror drains well away from the core's own drain voltage.

Fix: the output mirrors were widened from 20 um to 27 um.
