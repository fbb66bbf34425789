# DAC sweep fails at slow_cold sample 2

The dac bench gives no figure at slow_cold in mismatch sample 2. Every point of its DC sweep needs gmin stepping, and at code 20 gmin stepping, source stepping and the transient operating point all fail ("trouble with xdut.xbias.xqb", the VBRF device, after "The temperature limiting function received NaN"). The same happens with R_LS at 123 and at 141 ohm, so the level shifter is not the cause. The trim bench, which starts every transient from its own operating point, converges on the same sample at the same corner.

We take it to be the npn13G2 thermal node stalling at -40 C, as the kit notes warn. Raising itl2 to 200 made it worse (the sweep then failed at code 0), so it was not kept. It is left open, and the trim_range and trim_step rows cannot be read at slow_cold sample 2 until the sweep converges there. A fix would step the code by `alter` and a fresh `op` at each code, or give the bias cell's thermal nodes a start.

Runs: dac bench at slow_cold, 10 samples, with R_LS 123 and 141 ohm; the sample 2 deck again with itl2=200; schematic.
