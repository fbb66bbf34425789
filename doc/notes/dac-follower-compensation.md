# Compensation of the DAC's reference follower

For the power-down mode the trim DAC's gate line (net `bias`, the 35 unit gates) is now driven by a source follower, and the four reference units' drains (`refd`) are the sense node. IDAC integrates the difference between the 4.4 uA feed and the reference units' current and drives the line through the follower. A cap from IDAC to VEE sets the loop's crossover. The schematic trial had found 1 pF stable at all three corners, so the first layout drew a 26 by 26 um MIM (1.02 pF).

## What failed

On the extracted core that cap did not hold the loop with margin. In the wake deck (4.4 uA switched into an empty IDAC at code 31) the output difference overshot its final value by 3.6 codes at tt and 4.4 codes at fast_hot, and at fast_hot it then swung 0.17 code past the final value the other way before it settled. That is ringing beyond one overshoot. Broken at the follower's gate, the loop crossed at 2.2 MHz with 45 to 53 deg of phase margin and 3.8 to 5.4 dB of gain margin.

## Cause

Each reference unit takes a drain current that follows the gate line through its gate-to-drain transcapacitance (cdg 0.21 pF for a 4 by 50 um unit at tt), and this current flows against the current of its gm (4.1 uS). That puts a right-half-plane zero in the loop at gm / (2 pi cdg), about 3.1 MHz. Above it the loop gain falls more slowly and its phase still drops, so the gain margin stays small unless the crossover sits well below 3 MHz. The follower's own pole, 270 uA into the line's 21 pF of gate capacitance, is near 24 MHz and matters less. The crossover is set by the reference units' gm over the capacitance on IDAC. Extraction adds only 68 fF of wiring to IDAC. The schematic trial already had only 41.5 deg at fast_hot with 1.02 pF, and the wake transient, where IDAC stops slewing at its final value, shows that thin margin as a large overshoot.

## Fix

The cap is now 26 by 32.4 um, 1.27 pF. The table gives the extracted core with the cap's size changed in the netlist and the wiring left as drawn. The 1.27 pF row is the layout as drawn. Phase and gain margins come from the loop broken at the follower's gate. The wake time runs from the moment the current starts until the LOP-LON current difference stays within 0.1 code of its settled value. Overshoot is the first excursion past the settled value, and the second lobe is the excursion back the other way, if there is one.

| Cap | Phase margin tt, slow_cold, fast_hot (deg) | Least gain margin (dB) | Wake to 0.1 code (ns) | Overshoot (codes) | Second lobe (codes) |
|---|---|---|---|---|---|
| 0.87 pF, 24 x 24 um | 41, 46, 36 | 2.6 | 667, 730, 677 | 7.0, 5.4, 8.3 | -0.60, -0.18, -1.27 |
| 1.02 pF, 26 x 26 um | 49, 53, 45 | 3.8 | 688, 789, 673 | 3.6, 2.4, 4.4 | -0.04, none, -0.17 |
| 1.10 pF, 27 x 27 um | 52, 56, 48 | 4.3 | 742, 838, 652 | 2.2, 1.3, 2.9 | none, none, -0.03 |
| 1.18 pF, 28 x 28 um | 55, 58, 51 | 4.9 | 784, 858, 698 | 1.1, 0.3, 1.7 | none |
| 1.27 pF, 26 x 32.4 um (drawn) | 57, 60, 54 | 5.5 | 790, 903, 727 | 0.24, 0.00, 0.66 | none |
| 1.35 pF, 30 x 30 um | 59, 62, 56 | 6.0 | 838, 1019, 661 | 0.00, 0.00, 0.02 | none |
| 1.54 pF, 32 x 32 um | 63, 66, 60 | 7.0 | 1045, 1210, 909 | none | none |

With 1.27 pF the output makes at most one overshoot of 0.66 code (fast_hot), shows no limit cycle to 2 us, and is within 0.1 code after 0.73 to 0.90 us. At tt the loop crosses at 1.7 MHz, well below the 3.1 MHz zero. A larger cap pushes slow_cold past the 1 us limit at 1.35 pF. The settled output matches the DAC without the follower to 6 significant figures when IDAC is fed an ideal 4.4 uA (34.0992 uA against 34.0990 uA at tt). With the deck's soft feed, slow_cold reads 34.0875 uA against 34.0895 uA, 0.001 code lower, because IDAC now sits 20 mV higher there (2.266 V) and the feed gives up 0.006% of its current.

## What is left

For most of the wake time IDAC is slewing: it must climb about 2.1 V on 4.4 uA into about 1.5 pF (the cap, the cascode and follower gates and the wiring), which takes about 0.7 us before the loop closes. Each added pF costs about 0.45 us. The 200 ns aim therefore needs a change to the circuit, not to the cap. IDAC could be precharged when EN rises, the feed could be raised while the line comes up, or the zero could be moved up by using shorter reference units so that the cap can shrink. The gain margin of 5.5 dB also limits how far the reference current may rise above 4.4 uA: the crossover scales with the reference units' gm.

Runs: `benches/core_wake.sp` on the netlist from `signoff extract signoff/core.toml core`, with each corner's header and `.spiceinit` from the run folders of `signoff run signoff/core.toml` (tt, slow_cold, fast_hot, seed 1), tran to 2 us with uic. For the loop gain, the gates of the follower's eight extracted fingers were moved to a node driven by a VCVS from IDAC in series with a 1 V AC source, and then the deck ran an op and an ac sweep from 1 kHz to 3 GHz. The transcapacitance and gm come from an op of the schematic at tt.
