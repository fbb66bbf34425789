# Trim DAC cell size

The Layout section of the enkdoubler20 architecture gives the drawn DAC about 80 by 120 um. The cell came out 119 by 151 um, and 119 by 158 um once its steering buses were shielded (design note *Trim DAC settling after a code step*). Each 4 by 50 um unit is 50.7 by 4.0 um of Activ and takes a 51.2 by 5.0 um slot with its gate contact, and the array holds 40 slots (31 units, 4 reference units and 5 dummies), so the array alone is 112 by 100 um with its channel, and 119 um wide with the tap rails. The cascodes, the two mirrored steering rows, the drivers and their buses take another 48 um below it.

The units lie in two columns of 20 rows, west and east of a channel that carries the drain and bias buses. Bits 1 to 4 and the reference are each placed point-symmetrically about the array's centre, so their centroids lie there. Bit 0's single unit and a dummy take the pair of slots next to the centre, which puts the centroid of bits 0 to 3 2 um west of it.

Run: drc, lvs and pex of the scratch trim DAC configuration, which prints the cell's area.
