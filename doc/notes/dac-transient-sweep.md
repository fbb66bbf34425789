# dac bench as a transient

The dac bench swept the code as a dc sweep. Every whole-code point fell back from its previous solution to dynamic gmin stepping, because the Newton step that flips a driver inverter swings LOP or LON by volts for an iteration (design note *DC sweep speed of the dac bench*). With the larger drivers of the settling fix (design note *Trim DAC settling after a code step*) it took 28,000 to 33,000 iterations a sample at tt, and at fast_hot sample 1 it failed outright: at code 25 dynamic and true gmin stepping, source stepping and the transient operating point all gave up on the VBRF transistor of the bias block.

The bench now runs a transient with the LO off, in which the code counts up by one every 20 ns and V(LOP, LON) is read at the time point where the next code starts, a breakpoint of the pulse sources. Five pulse sources make the bits, with 20 ps edges through the same 2 kohm as before. Time steps carry each driver flip, so only the first operating point needs gmin stepping. Only the settled end of each code is read, so `trtol` is raised from 7 to 100, which takes 42% of the iterations away and moves no level by more than 1 uV. The 32 levels and the code read back from the bit drivers are written from a plot of their own whose scale is the code, and the post-processing checks that both count 0 to 31.

A hold of 10 ns left levels up to 17 uV off, because the DAC has not settled that far 10 ns after a carry. With 20 ns every level lies within 2 uV of the dc sweep, and adjacent steps within 1.4 uV.

| Corner, sample | dc sweep: iterations, s | transient: iterations, s | Largest level difference (uV) |
|---|---|---|---|
| tt, 1 | 32809, 166 | 4206, 24.6 | 1.8 |
| tt, 2 | 28194, 145 | 3988, 20.8 | 1.7 |
| slow_cold, 1 | 28894, 144 | 4112, 28.6 | 1.7 |
| slow_cold, 2 | 29030, 154 | 4125, 28.6 | 1.5 |
| fast_hot, 1 | failed at code 25 | 4391, 26.6 | no dc result |
| fast_hot, 2 | not timed | 4495, 25.0 | 1.9, before the reference copy changed |

trim_range_mv and trim_step_max_mv move by 1.3 uV at most between the two methods. The CPU seconds are those of ngspice alone on each run deck, three runs at a time on the shared machine, so every sample now takes well under half of the top bench's run (about 74 s).

Runs: `signoff sim signoff/enkdoubler20.toml dac --corner tt,slow_cold,fast_hot --samples 10 -j 3`, then ngspice with `/usr/bin/time` on the run decks of samples 1 and 2, and on copies of them with the old dc sweep in place of the transient.
