# Switch charge measured on a held bus

The first storage characterisation measured the charge that a falling select puts on its entry with the bus held by a source. At the typical corner the entry then stepped by 1.8 mV (3.7 fC). In the core the select falls with OTA_EN already low, so the bus floats, and there the entry stepped by only 0.35 mV while the bus dropped by 3.9 mV. With the held-bus figure the model would have overstated the step of every held entry about five times, near 0.4 deg, against the 0.5 deg agreement limit.

Fix: the switch charge is measured in the core as the top level wires it, with OTA_EN low and the bus and CTRL floating, at 0.30 V, VREF and 0.75 V, for the entry and for the bus (0.72 fC and -1.21 fC at VREF, typical corner). The model puts both on their nodes as the select falls.
