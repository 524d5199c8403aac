# Bench bus driver failed to converge

An ideal switch driving the bus in the storage benches stopped ngspice with a time step too small when it reconnected.

Fix: the benches drive the bus with a 1 mS controlled current whose enable moves smoothly.
