# Operating point at -40 C

Two runs at slow_cold found no operating point. The dac bench's DC sweep in mismatch sample 2 failed at code 20 ("trouble with xdut.xbias.xqb", the VBRF device), and the trim bench's corner session in sample 4 failed at code 16. In both, gmin stepping, source stepping and the transient operating point all fail after "The temperature limiting function received NaN", and the node voltages come out as nan. The dac sweep fails with R_LS at 123 and at 141 ohm, so the level shifter is not the cause. We take it to be the npn13G2 thermal node stalling when cold, as the kit notes warn. Raising itl2 to 200 made it worse (the sweep then failed at code 0).

The dac and trim decks now set `.options rshunt=1e12`, which puts 1 Tohm from every node to ground. Both failing runs then converge, and slow_cold sample 1 of the dac bench reads the same reach and step with and without it (5.5253 against 5.5254 mV, 0.35921 mV). The other benches do not set it yet, and may meet the same at -40 C.

Runs: dac bench at slow_cold, 10 samples, R_LS 123 and 141 ohm; the decks of dac sample 2 and trim sample 4 again with itl2=200 and with rshunt; schematic.
