# Trim step and LO offset

With R_LS at the planned 140 ohm the dac bench gave steps of 0.40 to 0.42 mV, over the 0.4 mV limit. The step is 2 I_unit (R_LS + 1/gm_EF + re + R_BE/(beta+1)), and the extra terms add about 20 ohm to R_LS. R_LS was cut to 123 ohm, for 0.35 to 0.37 mV steps and 5.5 to 5.6 mV of reach at typical over 10 samples.

The first trim runs at typical then put the code on a rail (0 or 31) in four of eight samples. The follower pairs' offset alone read up to 7.5 mV, with a sigma near 4 mV, because the kit's npn13G2 draws 10% of emitter area for each instance and four instances a side do not average it enough. The followers were split into eight Nx=1 instances a side. The same bench then read a follower offset sigma near 1.4 mV.

Runs: dac and trim benches, typical corner, 10 mismatch samples, schematic.
