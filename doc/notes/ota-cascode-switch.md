# OTA gain rolled off at 4 MHz

The enable first switched the cascode gates through an NMOS pass device, which barely conducted to a 0.84 V gate at the slow corner, so the cascodes followed the folding node.

Fix: the output branch is switched by an lvt transmission gate and parked on the mirror node when disabled, and the cascode biases are decoupled by MIM capacitors.
