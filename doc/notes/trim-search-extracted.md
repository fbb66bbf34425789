# Trim search on the extracted core

`make trim-compare` on the extracted core put the search's code 3 and 6 codes away from the best code of the full-length runs (sample 3 at 19 against 22, sample 9 at 3 against 9). On the schematic it was within one code. The held f0 after trim still reads 53.6 and 49.5 dBc in the trim bench, against 54.7 and 56.6 dBc at the best codes, so the f0 rows hold, but the search gives away up to 7 dB.

The readings after a code step are off by far more than on the schematic. In sample 9 the fresh run at code 16 reads +1.65 mV along the trim axis, where the full-length run reads +1.63 mV, but code 8, read 0.2 ns after the step from 16, gives +2.47 mV against -0.23 mV on its own full-length run. That error is worth about 12 codes. The model bench met the same tail (design note *First runs of the model bench*) and now reads every code from power-up. We have not isolated what settles so slowly. V(LOP, LON) itself settles within 0.3 ns of a step.

Reading every decision from power-up, as the model bench does, costs about 1.3 ns of simulated time more for each decision, about 35 CPU minutes over the 30 samples of a sign-off run, which the 30 minute CI budget does not hold today. The search therefore stays as it is, and the comparison stays on the pending list with these figures.

Sample 1's sweep stopped at its second code with "Timestep too small" at the initial time point of a fresh transient (an npn13G2 of the core), so it has no best code.

Runs: `make trim-compare` (doc/trim-compare.md), extracted core, tt.
