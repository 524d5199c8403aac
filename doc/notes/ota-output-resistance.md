# OTA gain did not grow with length

The sky130 nfet's output conductance stays near 1.2 uS at 5 uA from L=1 to L=20 close to saturation, so longer sinks did not raise the gain at the window floor.

Fix: a triode replica sets the folding nodes about 75 mV above the sinks' saturation voltage, and the cascodes run in weak inversion.
