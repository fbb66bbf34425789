# Trim DAC settling after a code step

The trim search changes the code in the middle of a transient and reads f0 over four cycles a few tenths of a ns later. Each bit of the DAC steers its units' current to LOP or LON through an NMOS pair whose gates (clear and set) swing 0 to 3.3 V. The pair's common source (steerK) sits about one Vgs below the gate that is high, holds 30 to 55 fF, and carries 1.1 uA (bit 0) to 17.6 uA (bit 4). Whatever moves that node comes back through the switches as a current error, and the node returns over about C nVt / I, which is 0.2 ns for bit 4 and over 1 ns for bit 0. A step settles quickly only if no common source moves.

## What moved the common sources

We stepped the code on the extracted core with the LO on (tt sample 1, 27 C, 3.3 V, 20 ps edges through the bench's 2 kohm drivers) and read f0 along the trim axis over four cycles, starting at a given time after the step. Three things moved the nodes, in order of size.

- Coupling between bits. The steer buses ran side by side at 0.9 um pitch, next to the gate buses of other bits, and steer0 picked up 4.1 fF from clear4 and 6.6 fF from steer1. With the LO off, an edge of bit 4 lifted steer0 by 0.37 V, and bit 0's 1.1 uA took 8 ns to pull it back down. This was the tail of several ns that the trim comparison met.
- Unequal coupling of a pair's own gates. The LOP switch's gate ran beside its source for 6 to 10 um on the way up to the main band, the LON switch's for 1 to 5.5 um on the way down to its own band. The two gates swing 3.3 V in opposite directions, so every step left up to 4.8 fC on the node. With ideal drivers the common sources of bits 3 and 4 still jumped by 56 mV at each step.
- Slow drivers. Minimum inverters took about 0.6 ns to swing a gate bus of about 20 fF, and the second gate followed the first, so both switches of a bit were off together and the node dropped by up to 0.35 V.

## Changes

- A VEE track runs beside every steer bus and the IDAC bus in both steering bands (Metal3), and between the links that join the LON row's band to the main one (Metal2). Between two gate buses there is none, so the gate lines stay at 15 to 27 fF. Coupling from another bit's gate to a common source is now at most 0.45 fF (4.1 fF before), and between two common sources at most 0.8 fF (9.7 fF before).
- The clear buses run in reverse order, and the LON row's band sits 5 um lower, so that both gates of a pair run beside their source for the same length. The two gates of any bit now differ in their coupling to any common source by less than 0.09 fF, against 1.5 fF before.
- The drivers are 2 um NMOS and 4 um PMOS in both stages.

The cell grew from 119 by 151 um to 119 by 158 um. The IDAC line was also tried with 1 pF to VEE. Once the buses were shielded it made no difference to the 0 to 31 reading, so it was not drawn.

## Results

f0 error along the trim axis, in codes, for the four-cycle reading that starts the given time after the step. One code is 0.233 mV of f0 along the axis at tt. The settled value is the reading that ends 5 ns after the step.

| Step | Layout | 0.3 ns | 0.6 ns | 1 ns | 2 ns | 3 ns |
|---|---|---|---|---|---|---|
| 16 to 8 | before | +7.66 | +4.12 | +5.73 | +0.83 | +0.22 |
| 16 to 8 | now | +1.58 | +0.53 | +0.26 | +0.04 | +0.01 |
| 0 to 31 | before | +26.65 | +11.99 | +3.97 | +0.43 | -0.14 |
| 0 to 31 | now | +3.40 | +3.62 | +1.87 | +0.27 | -0.03 |
| 31 to 16 | before | +6.39 | +6.78 | +3.74 | +0.65 | +0.16 |
| 31 to 16 | now | +2.21 | +0.95 | +0.64 | +0.30 | +0.13 |
| 16 to 17 | before | -1.56 | +2.41 | +1.78 | +0.28 | +0.07 |
| 16 to 17 | now | -0.39 | +0.02 | +0.02 | +0.00 | +0.00 |

On the ss and ff models (27 C, 3.3 V, with the slow_cold and fast_hot corners' passives and HBT, same sample) the layout as drawn reads as follows.

| Step | Models | 0.3 ns | 0.6 ns | 1 ns | 2 ns | 3 ns |
|---|---|---|---|---|---|---|
| 16 to 8 | ss | +2.39 | +0.58 | +0.30 | +0.06 | +0.01 |
| 16 to 8 | ff | +1.19 | +0.46 | +0.21 | +0.02 | -0.00 |
| 0 to 31 | ss | +2.09 | +4.29 | +2.31 | +0.41 | +0.01 |
| 0 to 31 | ff | +4.09 | +3.10 | +1.49 | +0.13 | -0.07 |
| 31 to 16 | ss | +2.78 | +1.03 | +0.70 | +0.33 | +0.15 |
| 31 to 16 | ff | +1.76 | +0.86 | +0.58 | +0.26 | +0.11 |
| 16 to 17 | ss | -0.60 | -0.00 | +0.01 | +0.00 | +0.00 |
| 16 to 17 | ff | -0.23 | +0.02 | +0.01 | -0.00 | -0.00 |

The aim of 0.1 code 0.3 ns after the step is not met. The worst of the four readings now falls under one code 1.4 ns after the step and to 0.3 code after 2 ns, where it took 2 ns and 2.8 ns before. From there the error decays with a time constant near 1 ns (31 to 16 reads 0.13 code at 3 ns). A step of bit 0 alone (16 to 17) is within 0.1 code from 0.4 ns on.

## What still carries the error

- The drivers still break before they make when a bit rises, because the set gate is driven from the clear gate through a second inverter. For 0 to 31, where all five bits rise together, every common source drops by 70 to 130 mV and the error stays near 4 codes for 0.6 ns. With ideal complementary edges that cross at 70% of VCC in place of the drivers, the balanced layout (then with a shield in every gap) read 1.1 codes at 0.3 ns for 0 to 31. A skewed second inverter (1 um NMOS, 8 um PMOS) helped 0 to 31 by about half a code and made 16 to 8 and 31 to 16 worse, so it was not kept.
- The two switches of a pair are 1 by 0.45 um, so their thresholds differ by about 10 mV. The common source sits 5 to 20 mV apart in the two states and moves by that much at every step, which alone is worth a few tenths of a code at 0.3 ns.
- With the LO on, the switch drains swing 0.35 V peak to peak. The common source sits 0.2 to 0.4 V below the LO nodes at tt, so a switch runs near triode at the LO trough and the node returns more slowly than with the LO off.

Meeting the aim needs a steering cell whose common source cannot move, for example a switch pair at each cascode with a few fF on its common source, larger switches, and drivers whose two outputs cross near the top of the swing.

Runs: ngspice on decks built from the trim bench's header (tt sample 1) with the extracted core, the code stepped at 2 ns with 20 ps edges, 7 ns long at 1 ps steps. Before: the extraction of the core at the start of this work. Now: `signoff extract signoff/core.toml core` on the final layout.
