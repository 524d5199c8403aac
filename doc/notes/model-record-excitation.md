# Agreement record with too little lock transient

With the PA phase of code 3 moved by -18 deg, the first transistor record at the typical corner started code 3 only 8.7 deg from its final phase (-9.2 deg to -0.5 deg), because the preset level is not the shifter's centre and sits on the side of code 3's correction. At -30 deg the typical corner reached 20.4 deg, but the slow corner only 14.5 deg. The record asks for at least 15 deg.

Fix: the record moves code 3 by -36 deg (STEP at -1.2 V), and the model bench checks both distances on the transistor run (the lock of code 3, and the corrections of codes 3 and 7) and fails the figure if either falls below 15 deg.
