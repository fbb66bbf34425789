# Trim search on the extracted core

The production trim is a SAR on the sign of f0 along the die's own trim axis, run at 27 C and 3.3 V, and the trim bench runs it in one ngspice session a sample, changing the code while the transient is paused. On the extracted core the first version of the search ended 3 and 6 codes from the best code of full-length runs (samples 3 and 9 at tt), because each decision was read 0.2 ns after a code step while f0 carried a tail for ns. In sample 9 code 8, read 0.2 ns after the step from 16, gave +2.47 mV along the axis against -0.23 mV on its own full-length run, an error of about 12 codes.

## Where the tail came from

We stepped the code from 16 to 8 at 2 ns in a plain transient of tt sample 1 and read the cycle-averaged V(LOP, LON) and the DAC's inner nodes. V(LOP, LON) must move by 2.8 mV. It read +5.06 mV, the wrong way, 0.4 ns after the step, 1.78 mV at 1.6 ns and 0.35 mV at 5 ns. The tank centre and the DAC's unit gate line stayed put. What moved were the DAC's steering nodes. Both gates of a switching bit sat low together for about 0.3 ns because the second driver inverter follows the first, so the bit's common source fell by 0.35 V, and the switches, which run at 1.1 uA a unit, pulled it back along a subthreshold tail. The cascode gate line IDAC was kicked by 18 mV on the way. Coupling between the steering buses spread the disturbance to other bits. The fix in the DAC is described in the design note *Trim DAC settling after a code step*. With it, a step of bit 0 alone settles within 0.1 code in 0.4 ns, an 8-code step reads 0.26 code off after 1 ns, and the worst step, 0 to 31, reads 1.9 codes off after 1 ns and 0.27 code after 2 ns.

## The search

The DAC still needs about 1 ns for a large step, so the search is arranged around what settles fast.

- Code 16 is read from power-up, after 1.0 ns. The LO itself is then within 0.03 mV (0.12 code) of its value at 3 ns, and that drift is common to every code that follows.
- The trim axis is f0 at code 24 less f0 at code 16. The DAC's settling error lies along the axis, so it scales the axis without turning it, and eight codes hold the axis's direction within about a degree against the LO's own drift. Code 24 is also the second trial whenever the null lies above 16, as it does in most samples.
- Each trial waits 0.6 ns plus 0.05 ns for every code of the step from the code before, so an 8-code step waits 1.0 ns and reads about 0.3 code off, and the last trials, 1 and 2 codes from the one before, wait 0.65 and 0.7 ns. The largest step, 24 to 8 when the null lies below 16, waits 1.4 ns.
- Each decision reads two cycles. Half a step is about 0.11 mV of f0 along the axis. Two and four cycles agreed within 0.006 mV once settled, and 1 ps and 0.5 ps steps within 0.003 mV, so the reading's own errors are far below half a step.
- At 27 C and 3.3 V the session goes on at the chosen code and reads four cycles for the held figure, and the power-up reading at code 16 is the untrimmed one. At the other corners a second session starts from power-up at the held code, reads four cycles, and then steps to code 16 for two.

| Figure | Before | Now |
|---|---|---|
| time step | 0.5 ps | 1 ps |
| readings a sample at tt | 0, 31 and 16 from power-up, 4 or 5 trials, then held and untrimmed runs | 16 from power-up, 24, 3 or 4 more trials, held in the same session |
| CPU of one trim sample at tt (ngspice and Python) | 419.8 s | 133.0 s |
| CPU of one top run at tt, same load | 99.8 s | 81.1 s |

The CPU figures come from one trim sample and one top run deck of the design before and after this change, all run side by side on the same machine. A sample at slow_cold takes 170.1 s, because its held code needs a second session at the corner, so the trim bench stays above the aim of 1.6 top runs a sample (pending row trim-cpu).

## The full-length sweep

`make trim-compare` holds the search against every code of a sample, each on its own 3 ns run from the operating point at that code. It ran the 32 codes as one ngspice session a sample, changing the code with `alter` before each new `tran`. The second run of every session stopped with "timestep too small" at its first time point, on one npn13G2 of the core, as sample 1 had in the comparison before. We take it that the new operating point started from the last state of the previous transient, with the LO on. Each code now sets its bits with `alterparam` and `reset`, so the circuit is parsed afresh (the sample's mismatch draw is kept), and all 160 runs completed.

Runs: plain transients of the trim bench's deck with the code stepped at 2 ns (tt sample 1, extracted core); `signoff sim signoff/enkdoubler20.toml trim --corner tt,slow_cold,fast_hot --samples 2` (build/me/trim2); the trim bench's command on one tt and one slow_cold sample and both top run decks under `/usr/bin/time` (build/me/cmpb); `make trim-compare`, which put the search on the best code in all five samples it checks (doc/trim-compare.md).
