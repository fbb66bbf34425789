# LO level in the core trim bench

The core trim bench fed LOP and LON from one 2.4 V source at every corner, while the DC plan puts the quad bases at 2.250 V (slow_cold), 2.477 V (tt) and 2.737 V (fast_hot). The steering switches sit between that level and a common source about one Vgs below VCC, so a wrong level moves their headroom by up to 0.34 V and the bench no longer checks the corner it names.

Each corner in `signoff/core.toml` now gives the bench its own level as `vlo`, taken from the DC plan, and the deck no longer sets a default. signoff writes a corner's `params` into the run deck as `.param` lines, so a corner without `vlo` stops the run with an ngspice error.

The reach hardly depends on the level, because the cascoded units keep their current over the whole range. At slow_cold it read 4.84 mV with 2.4 V in the last CI run and 4.84 mV with 2.250 V on the tree of this change, before the DAC's reference copy was changed. With the new copy it reads as follows.

| Corner | vlo (V) | trim_reach_mv | carry_step_mv |
|---|---|---|---|
| tt | 2.477 | 4.862 | 0.3137 |
| slow_cold | 2.250 | 4.820 | 0.3110 |
| fast_hot | 2.737 | 4.900 | 0.3161 |

Runs: `signoff sim signoff/core.toml core_trim --corner tt,slow_cold,fast_hot -j 1` before the copy changed, and `signoff run signoff/core.toml` after it, extracted core.
