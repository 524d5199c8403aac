# OTA pair dummies gave merged contacts

The lower row of the input pair is the upper row turned by 180 degrees, and the upper row is shifted by 0.3 um so that the two rows' straps to the middle buses miss each other. The shift also moved each dummy 0.6 um from its copy, and their contacts on the shared VDD bus overlapped into cuts longer than 0.17 um (ct.1_b, via.1a_b).

Fix: the dummies are not shifted, so each dummy's contacts land exactly on its copy's.
