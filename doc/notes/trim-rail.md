# Trim search on a rail

The SAR nulls the f0 output component along the trim axis, whatever makes it. The reach of the DAC was budgeted against the static LO offset of the followers and the quad (2.2 mV at 1 sigma), but the f0 null sits much further out than that. In the sign-off run before this change the search ended on code 0 or 31 in 5 of 30 samples.

## What we measured

We ran samples 1, 3 and 9 at tt (27 C, 3.3 V) on 2 ns runs at codes 0 and 31, and took the f0 null as the code where the component along the trim axis crosses zero (the f0 output is linear in the code). To see which block puts the null where it is, we removed the npn13G2 area mismatch of one block at a time (`mm_ok=0` on its units). Such a unit draws no random number, so a shorted dummy unit was placed after each one to take its draw, and the other blocks kept their own mismatch (the LO DC offset of the quad-less and RF-less runs agrees with the full run within 0.1 mV).

| Sample | Null, all mismatch | Quad without mismatch | Followers without | RF pair without | LO DC null (LO on) |
|---|---|---|---|---|---|
| 1 | 0.6 | 12.5 | -0.1 | 3.2 | 15.5 |
| 3 | 26.8 | 17.6 | 23.4 | 26.7 | 17.8 |
| 9 | 6.2 | 19.8 | -0.3 | 7.0 | 20.6 |

One code is 0.313 mV LO-referred (R_LS 123 ohm). The quad moves the null by 12 to 14 codes in these samples, so it acts as an LO offset of +3.7, -2.9 and +4.3 mV. Its static offset, taken from each unit's drawn area as the mean of Vt ln(A_LOP/A_LON) over the two pairs, is only +1.71, -1.27 and +1.65 mV. At 10 GHz the quad behaves as 2.2 to 2.6 times its static offset. We have not isolated the mechanism. The area draw also scales each unit's junction capacitances and resistances, and the quad switches while its emitter current swings between 0.2 mA and about twice its 2.2 mA bias (top bench at tt). The followers act as about 1.3 times their static offset, and the RF pair moves the null by less than 3 codes. With the RF drive removed (tails still on) the f0 output falls to 0.2 to 0.5 mV, so what reaches the output with the RF pair idle (the LO through the quad's capacitances, the tail mismatch) is small.

Over the 10 tt samples (R_LS 123 ohm) the null lies 2.5 mV (rms) from the DAC midpoint, against 1.2 mV for the LO DC offset that the dac bench reads with the LO off. The dac bench figure does not predict the code either. Sample 9 reads -1.70 mV there (null expected near code 21), but its f0 null is at code 6.

Across the axis (in phase with the LO) the untrimmed f0 reads 0.06 to 1.52 mV over the same samples, and the trim leaves it as it is. Where it is large the trim gains little. Sample 7 reads 48.4 dBc untrimmed and 48.7 dBc trimmed, because its part along the axis is already near zero at code 16. This is the leak that the specification leaves untrimmed.

The trim itself is as strong as planned. The full DAC span (9.7 mV) moves the f0 output by 4.15 mV, with 389 mV of 2f0. 1.5 Vos/V_LO with V_LO = 0.37 V gives 15.3 mV at the quad, and the 11.4 dB between the two is close to the -12 dB that the budget gives the tank's rejection of f0.

On the same netlist the reach itself had dropped below its row. With the reference mirrors now cascoded, the step read 0.31 to 0.33 mV (about 0.36 mV in the last sign-off run) and the reach 4.74 to 5.08 mV over 10 samples at each corner, which misses trim_range.

## Is the SAR code the best code

Within one code. `make trim-compare` runs the bench on 10 samples at tt and then every code of samples 1, 3 and 9 on its own 5 ns run from power-up (report *Trim search against a full sweep*).

| Sample | SAR code | Best code, full length | f0 at SAR code (dBc) | f0 at best code (dBc) | f0 at code 16 (dBc) |
|---|---|---|---|---|---|
| 1 | 1 | 2 | 72.2 | 74.9 | 45.1 |
| 3 | 26 | 26 | 58.1 | 58.1 | 48.4 |
| 9 | 7 | 7 | 66.7 | 66.7 | 49.1 |

The search ends on a rail only when the null lies beyond it, and the rail code is then also the best one. In sample 1 the null lies at 1.6 on the full-length runs and 1.5 in the search, so the half-LSB choice takes code 1, while the part across the axis makes code 2 slightly smaller in magnitude. Before the restart at code 16 (next section) the search read 0.07 to 0.13 mV lower along the axis than the full-length runs, which put its null 0.6 to 0.7 codes high, and sample 9 ended on 8.

## Settling of the search

The search runs on one transient and changes the code while it is paused. After a code step V(LOP,LON) settles within 0.3 ns, but f0 keeps a tail for some ns. At tt the 0 to 31 step of the axis left 0.09 mV along the axis 0.7 ns later, and 0.15 mV 1.8 ns later. In slow_cold sample 4 (ss models at 27 C) the reading at code 16 that followed the swing from 0 to 31 and back gave +0.15 mV along the axis, where a fresh start at code 16 gives -0.15 mV. It decided the first bit the wrong way, so the search ended on 15 and the half-LSB choice took it to 16. The search now starts again from power-up at code 16 once the axis is read, so the later steps are 8 codes or less, and the same sample ends on 17 (null near 16.8).

## Fix

R_LS goes from 123 to 141 ohm (rppd 2 by 0.82 um) in the level shifter. The dac bench then reads, over 10 samples at each corner:

| Corner | Largest step (mV) | Reach (mV) |
|---|---|---|
| tt | 0.351 to 0.367 | 5.42 to 5.64 |
| slow_cold | 0.346 to 0.364 | 5.34 to 5.59 |
| fast_hot | 0.359 to 0.372 | 5.54 to 5.72 |

The reach is back above the 5 mV of trim_range, with the step still under 0.4 mV. Slow_cold sample 2 needed the rshunt option to converge (note *Operating point at -40 C*), and then reads 5.43 mV and 0.355 mV. With the new R_LS, and before the restart at code 16, the trim bench ended on codes 2 to 26 over 10 samples at tt, 4 to 26 at slow_cold (9 samples) and 1 to 26 at fast_hot, none on a rail.

That does not cover a 2.5 mV rms null. The cause lies in the quad and the DAC, which are being drawn, so these changes are proposed there rather than made:

| Change | Effect |
|---|---|
| quad: 16 Nx=1 units a device instead of 4 | halves the quad's part, to about 1.5 mV at 1 sigma if the factor of 2.3 holds, but four times the quad's capacitance on LOP, LON, X and the tank, so L_E, C_LS and the tank need retuning |
| quad: 8 units a device | quad's part about 2.1 mV at 1 sigma |
| trimdac: a sixth bit at the same step | reach about 11 mV, for 32 more units in the array |

The offset budget of the architecture should also count the quad at about 2.3 times its static offset.

Runs: trim bench and 2 ns runs at codes 0 and 31 on the decks that signoff wrote for samples 1, 3 and 9 at tt; trim bench at the three corners with 10 samples and again on slow_cold sample 4; dac bench at the three corners with 10 samples, before and after the R_LS change; `make trim-compare`; schematic.
