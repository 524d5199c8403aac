# OTA degeneration resistors extracted at half their width

LVS of the first drawn OTA found XRD1 and XRD2 as res_high_po W=0.5 L=106 against W=1 L=53 in the schematic. The layout script had divided the table's W by the segment count, as it does for MOS fingers, while a resistor's segments split its length.

Fix: each segment is drawn at the full W and L divided by the segment count. The extracted netlist now holds four W=1 L=26.5 segments, two in series for each resistor.

The degeneration resistors were later removed from the OTA, for the reason given in the note on the offset spread at the slow corner.
