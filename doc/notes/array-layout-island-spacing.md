# Entry island too close to the bottom plate

In the first one-entry probe cell, the met3 island that takes the entry node from met4 down to the switches stood 0.3 um below the bottom plate. Both KLayout (m3.3cd) and Magic (met3.3d) require 0.4 um next to met3 wider than 3 um.

Fix: the island moved down to 0.45 um from the plate.
