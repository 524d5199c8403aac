# Loop ran away at the first lock

At the first whole-loop run the control bus ran to a rail during the lock of code 7, whatever the phase error. The detector outputs reached the OTA inputs with the wrong sign, so the loop locked on the unstable null.

Fix: the OTA inputs were exchanged in the top level. The loop now settles where the feedback lags the reference by 90 degrees.
