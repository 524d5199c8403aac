# Shifter steered only 88%

An nfet_01v8 control pair in strong inversion with 2.5 kOhm degeneration steered only 88% of its current at +-0.225 V, because full steering needs I R plus about 3 n Ut.

Fix: a wider lvt pair near weak inversion with about 0.9 kOhm of degeneration.
