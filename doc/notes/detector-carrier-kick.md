# Carrier ripple rang the OTA bias

Carrier ripple at the OTA input kicked the undecoupled cascode bias into a ring of about 100 ns.

Fix: the cascode biases are decoupled and 1 kOhm sits in series with each OTA gate.
