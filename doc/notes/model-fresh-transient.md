# Model bench's fresh run at code 31

The model bench reads f0 at code 31 on a new transient from the operating point, in the same ngspice session as the top transient at code 16, which it leaves paused at 4 ns. On the core with node X redrawn and L_E of 1.0 nH that new transient stopped at its first time point at tt and slow_cold ("timestep too small", on a quad unit), while the same deck run alone at code 31 started cleanly. The paused transient's state seeded the new operating point, and from that start the first step failed.

A fresh segment now resets the circuit before it sets the code again. The reset keeps the sample's mismatch draw, as the trim comparison already relies on. The model bench then ran at every corner, and its figures at code 16 are unchanged, since that segment comes first.

Runs: `signoff sim signoff/enkdoubler20.toml model --corner tt,slow_cold,fast_hot` before and after, and the code 31 deck alone under ngspice at tt.
