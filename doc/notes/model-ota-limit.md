# OTA current limit read short of full steering

The model's OTA is I tanh(gm x / I). Its limit was first taken as the current read at 0.12 V of differential drive (2.87 uA at the typical corner), where the input pair is not fully steered, so the tanh fell about 5% to 10% below the OTA's own DC curve between 50 mV and 120 mV (2.09 uA against 2.20 uA at 70 mV). Through the first 40 ns of a lock from 20 deg the model then carried about 12% less current than the transistors.

Fix: the limit is the asymptote whose tanh passes through the current read at 0.12 V (3.2 uA at the typical corner), which follows the DC curve within 1% from 0 to 120 mV.
