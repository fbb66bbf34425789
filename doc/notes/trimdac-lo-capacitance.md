# Trim DAC load on LOP and LON

The first drawn DAC ran LOP and LON as two Metal3 buses 0.5 um apart under one row of steering switches. The DAC block deck read 7.7 fF on LOP and 8.4 fF on LON, against 3.4 fF and 3.5 fF on the schematic. The extracted netlist put 2.7 fF between the two buses alone, and LON picked up more of the substrate because it was the outer bus with the longer drain stubs. Spacing the buses 2.5 um apart left 5.9 fF and 6.8 fF, still unequal.

The LON switches now sit in a second row that mirrors the LOP row about the bus pair. Each row takes its gates and sources away from the pair (the LOP row up to the main buses, the LON row down to its own copy of the steer and set buses, joined past the east end of the pair), so no wire crosses either bus. The buses are 2 um apart and equal in length. The deck now reads 4.85 fF on LOP and 4.83 fF on LON, of which 2.3 fF each is wiring and 0.35 fF is between the two.

Run: DAC block deck at the typical corner on the extracted cell, through a scratch analog configuration of the trim DAC alone.
