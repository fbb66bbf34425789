# Trim-axis resolution of the mid-run power-down record

The mid-run record of `make power-records` compares f0's component along the trim axis in a 10-cycle window after the wake-up with one before the power-down, against a limit of 0.1 step (about 0.02 mV of f0, some 90 dB under 2f0). At 4 ps steps that comparison is not resolved. 2f0 and f0's level are resolved easily: 2f0 moved by 0.003 dB at most, and f0 stayed 56.7 dBc or more under 2f0 after the wake-up.

| Sample | Along-axis change, after less before (steps) | Between the two before-windows, 5 and 6 ns (steps) | Verdict |
|---|---|---|---|
| tt 1 | -0.009 | -0.064 | pass |
| tt 2 | -0.225 | +0.076 | FAIL, change over 0.1 step |
| fast_hot 1 | -0.007 | -0.207 | FAIL, before-windows apart by more than 0.1 step |

To see what a window can resolve, the same three decks were run by hand with EN held high for 40 ns, and the component was read in 10-cycle windows ending every 2.5 ns from 5 to 40 ns. At tt it drifts by about 0.4 step over the first 20 ns, and from window to window it jumps by up to 0.25 step. From 10 to 40 ns it spans 0.50 step (tt 1), 0.59 step (tt 2) and 0.20 step (fast_hot 1). The tt 2 change of -0.225 step lies inside that spread, so it shows no shift of the trim, and the pass at tt 1 proves no more.

The wake-up itself is not what limits the record. Read from the mid-run records, the component at tt is still 1.4 to 5.8 steps off 400 ns after EN rises and within about 0.2 step by 450 ns, while at fast_hot it is within 0.03 step by 400 ns. That is in line with the CI power bench's wake-up (0.1 code of the DAC output difference), 450 ns at tt and 419 ns at fast_hot.

A record that resolves 0.1 step needs before-windows taken after the power-up drift, some 30 ns or more into the run, and either more cycles in each window or a finer step than 4 ps. Each costs little next to the 300 ns off and the wake-up that every mid-run transient must run anyway.

Runs: `make power-records`, folders build/power-records/mid-run/CORNER_sample_N. The 40 ns checks are those decks with `.param tdown=1 tup=2` and a 40 ns stop, run by hand as `ngspice -b settle.sp` in build/power-records/settle-check/CORNER_sample_N. All on the extracted core with the schematic bias, level shifter and buffer.
