# OTA enable edge in the model

The first model put a fixed charge on CTRL at each OTA_EN edge, taken with CTRL held by a source at VREF (5.9 fC as OTA_EN rises, -3.0 fC as it falls). In the agreement record at the typical corner the transistors moved the floating bus by -2.8 mV as code 3 was deselected, and the model by -13.5 mV. With CTRL held at 0.30 V and 0.75 V the rising-edge charge was 53.7 fC and -22.0 fC, and with full drive of either sign it changed by about 25 fC.

Two fits of those held-CTRL runs followed. A parked output branch with a charge curve through the three levels put about 200 fF on CTRL while the OTA was enabled and slowed the model's lock. A kick carried by the mirror state, with 49% of the drive current flowing at once, still left the model 3.6 deg to 4.2 deg behind the transistors one loop time constant into the lock of code 3, at every corner.

Cause: a held CTRL is not what the OTA sees in the loop. While OTA_EN is low the OTA's currents run in the parked output branch, so on the floating bus the output switch passes an established current at once, and the transistors' lock from 27 deg showed no kick at all. The CTRL capacitance also changes with the enable, 36 fF with the OTA disabled against 131 fF enabled at 0.41 V, which is why the first model shared a deselected bus with 310 fF where the transistors showed 220 fF.

Fix: the model passes the OTA current at once as OTA_EN rises, puts the output branch's capacitance (CTRL enabled less disabled) on CTRL only while OTA_EN is high, and puts the gate charge measured on the floating core, as the sequencer drives OTA_EN and the select together at 0.30 V, VREF and 0.75 V, on CTRL at both edges. The held-CTRL enable charge stays the project's own row, judged by the window bench.
