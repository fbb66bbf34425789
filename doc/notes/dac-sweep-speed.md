# DC sweep speed of the dac bench

The dac bench sweeps `dc vcode 0 31 1` on the extracted core, and each of the 32 points costs about 600 Newton iterations, about 20,000 a sample. ngspice first tries each point from the previous solution (itl2, 50 iterations). When that fails it solves the point again as a full operating point from the initial junction voltages, and on this netlist that always goes through dynamic gmin stepping. With whole-code steps nearly every point fails, because several driver inverters flip at once and the bits jump by 3.3 V.

We tried to make the sweep cheaper without touching the circuit, the options or the drive at the 32 codes. Every variant kept the levels, but none gave a threefold saving at slow_cold, so the bench is left as it is.

## Why the continuation fails

The failures come from the trim DAC switching into soft LO nodes. With LOP and LON held by ideal sources, the DAC alone sweeps the codes in steps of 0.1 with one fallback. With the same sources behind 141 ohm it falls back 5 times, and behind 2 kohm 51 times. With the level shifter in place nearly every whole-code step falls back. The kit's PSP103 model has no voltage limiting, so we take it that the Newton step that flips a driver inverter overshoots and the steering pair pulls LOP or LON by volts for an iteration. The npn13G2 devices on those nodes then overflow. A trace of the math library calls at failing points showed exp() of 1000 to 2000 in the bipolar model, and pow() of negative bases (-0.16 to -0.36) raised to the model's temperature exponents, which we read as device temperatures below 0 K.

Whether a given crossing converges is close to a coin toss. We ran 64 single-bit crossings of bit 0 from code 0 (slow_cold, sample 2), each from a settled start between 0.6 and 1.235 V to an end between 1.265 and 1.9 V. Fourteen fell back, with no pattern in the start, the end or the step, which ran from 30 mV to 1.3 V. Smaller steps do not help, because a point that lands within a few tens of mV of the inverter threshold (0.40 of VCC at every corner) is a hard start of its own. At slow_cold the second and third points fell back in every sweep we ran, whatever their codes.

## What was tried

The two variants that did best both sweep the code in steps of 0.1. Between two whole codes each changing bit moves linearly from one rail to the other over 0.05 to 0.95 of the step, and post-processing would keep the whole codes. The finer sweep visits the codes in order. The Gray-order sweep visits them in Gray order, so that only one bit changes between neighbours, and sorts the levels by the code read back from the bit drivers.

Iterations and CPU seconds are those of ngspice alone on each run deck (`rusage totiter`, `/usr/bin/time`). Sample 0 is the nominal run. The machine was shared, and the CPU time of one iteration ranged from 2.4 to 6 ms between runs, so the iteration counts are the better comparison.

| Corner, sample | Whole codes: iterations, s | Finer sweep: iterations, s | Gray order: iterations, s |
|---|---|---|---|
| tt, 0 | 21316, 54 | 8450, 35 | 5677, 21 |
| tt, 1 | 19036, 50 | 4864, 20 | 2882, 13 |
| tt, 2 | 21814, 68 | 9254, 37 | 6093, 20 |
| slow_cold, 0 | 19950, 59 | 15115, 62 | 13017, 53 |
| slow_cold, 1 | 20021, 87 | 15277, 60 | 12354, 59 |
| slow_cold, 2 | 19383, 46 | 15925, 66 | 11853, 45 |
| fast_hot, 0 | 22807, 140 | 8697, 34 | 6933, 51 |
| fast_hot, 1 | 17523, 82 | 12210, 67 | 8756, 37 |
| fast_hot, 2 | 17950, 75 | 11935, 59 | 8398, 49 |

The slow_cold sample 1 figures come from one concurrent run of all three decks. At every run both variants read the 32 levels within 3.4 nV of the whole-code sweep, and the two variants agree with each other. trim_range_mv and trim_step_max_mv agree to five significant figures. The sixth, which post-processing prints, moves by one or two in 5 of the 9 runs, because a point reached by continuation and the same point solved from scratch differ by a few nV. Gray order saves 3.6 to 6.6 times the iterations at tt and 2.0 to 3.3 times at fast_hot, but only 1.5 to 1.6 times at slow_cold.

Other sweeps fared no better at all three corners. We tried steps of 0.5, 0.25, 0.2, 0.125, 0.05 and 0.01, each level held for two or four points, falling bits moved before rising ones, and one bit at a time. At slow_cold sample 2 these fell back between 10 and 74 times, against 21 for the finer sweep (the first point not counted).

A helper conductance of 1 S from LOP and LON to their voltages at code 0 was also tried. It was switched on only between whole codes and carried no current at them. It removed every fallback at fast_hot sample 1. At tt sample 1 one fallback remained and at slow_cold sample 2 many. Each had to solve the circuit with the helper from scratch, which needed source stepping, and neither sweep finished (the tt one stopped at code 15.5). Referred to the follower emitters instead, it still fell back 27 times at slow_cold sample 2.

A transient with 100 ns per code reads levels up to 0.7 uV off, which we take to be the DAC's high-impedance nodes still settling. With 20 us per code the levels it reached agree within 5 nV, but the run stopped with "timestep too small" on the ramp from code 9 to 10 at slow_cold and from 15 to 16 at tt.

An operating point per code gives no saving, because ngspice starts every `op` from scratch (549 iterations at slow_cold). A `.nodeset` of all 524 nodes does not keep the first operating point out of gmin stepping. As diagnostics only, itl2 of 100 and 200, the KLU solver, self-heating switched off in every npn13G2 and the 40 dummy transistors removed each left the finer sweep at 21 fallbacks at slow_cold sample 2.

Runs: `signoff sim signoff/enkdoubler20.toml dac --out ...` at tt (10 samples), slow_cold and fast_hot (nominal and samples 1 and 2), extracted core. The variants were edited copies of those run decks, run with ngspice alone.

The bench has since become a transient in which the code counts up every 20 ns, which needs no gmin stepping after its first operating point (design note *dac bench as a transient*).
