# Largest Vce through wake-ups and supply ramps

No npn13G2 may see 1.6 V collector-emitter at 3.465 V. The power bench's rows hold that through the power-down and the wake-up from EN at fast_hot and on fast_hot's models at -40 C. This record adds the tt and ss models, EN driven through 1 kohm with slow edges, and the supply ramped from 0 V, all at 3.465 V and at -40 and 125 C, with the LO off and code 31. Each figure is the largest Vce of any npn13G2 group over the whole run, on the extracted core with the schematic bias, level shifter and buffer. The time is counted from EN starting to rise, or from the start of the supply ramp. A run passes when that Vce stays under 1.6 V and, at its end, the tail current and VBRF are within 1% of the power bench's settled levels (its last 100 ns).

| Models | Temperature (C) | Case | Largest Vce (V) | Group | At (ns) | VBRF at the end (V) | Result | Run |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | power bench: EN from a source, 1 ns edges | 1.461 | rfpair_n | 116.1 | 1.7126 | pass | `build/wake-vce/power/spec/power/tt_temp_-40.0_vdd_3.465` |
| tt | -40 | EN through 1 kohm, 10 ns edges | 1.463 | rfpair_n | 122.8 | 1.7126 | pass | `build/wake-vce/tt_temp_-40/en_1k_10ns` |
| tt | -40 | EN through 1 kohm, 1 us edges | 1.463 | rfpair_n | 741.9 | 1.7126 | pass | `build/wake-vce/tt_temp_-40/en_1k_1us` |
| tt | -40 | VCC from 0 V over 20 ns, EN and code pins on VCC | 1.132 | rfpair_n | 120.2 | 1.7126 | pass | `build/wake-vce/tt_temp_-40/ramp_20ns` |
| tt | -40 | VCC from 0 V over 1 us, EN and code pins on VCC | 1.074 | bias | 812.5 | 1.7126 | pass | `build/wake-vce/tt_temp_-40/ramp_1us` |
| tt | 125 | power bench: EN from a source, 1 ns edges | 1.438 | rfpair_n | 127.8 | 1.8375 | pass | `build/wake-vce/power/spec/power/tt_temp_125.0_vdd_3.465` |
| tt | 125 | EN through 1 kohm, 10 ns edges | 1.437 | rfpair_n | 135.3 | 1.8375 | pass | `build/wake-vce/tt_temp_125/en_1k_10ns` |
| tt | 125 | EN through 1 kohm, 1 us edges | 1.437 | rfpair_n | 760.2 | 1.8375 | pass | `build/wake-vce/tt_temp_125/en_1k_1us` |
| tt | 125 | VCC from 0 V over 20 ns, EN and code pins on VCC | 1.116 | rfpair_n | 129.5 | 1.8375 | pass | `build/wake-vce/tt_temp_125/ramp_20ns` |
| tt | 125 | VCC from 0 V over 1 us, EN and code pins on VCC | 0.932 | bias | 727.5 | 1.8375 | pass | `build/wake-vce/tt_temp_125/ramp_1us` |
| slow_cold | -40 | power bench: EN from a source, 1 ns edges | 1.464 | rfpair_n | 128.9 | 1.7089 | pass | `build/wake-vce/power/spec/power/slow_cold_temp_-40.0_vdd_3.465` |
| slow_cold | -40 | EN through 1 kohm, 10 ns edges | 1.466 | rfpair_n | 135.6 | 1.7089 | pass | `build/wake-vce/slow_cold_temp_-40/en_1k_10ns` |
| slow_cold | -40 | EN through 1 kohm, 1 us edges | 1.466 | rfpair_n | 759.8 | 1.7089 | pass | `build/wake-vce/slow_cold_temp_-40/en_1k_1us` |
| slow_cold | -40 | VCC from 0 V over 20 ns, EN and code pins on VCC | 1.199 | loshift_n | 13.6 | 1.7089 | pass | `build/wake-vce/slow_cold_temp_-40/ramp_20ns` |
| slow_cold | -40 | VCC from 0 V over 1 us, EN and code pins on VCC | 1.082 | bias | 816.4 | 1.7089 | pass | `build/wake-vce/slow_cold_temp_-40/ramp_1us` |
| slow_cold | 125 | power bench: EN from a source, 1 ns edges | 1.464 | rfpair_n | 140.4 | 1.8292 | pass | `build/wake-vce/power/spec/power/slow_cold_temp_125.0_vdd_3.465` |
| slow_cold | 125 | EN through 1 kohm, 10 ns edges | 1.464 | rfpair_n | 147.8 | 1.8292 | pass | `build/wake-vce/slow_cold_temp_125/en_1k_10ns` |
| slow_cold | 125 | EN through 1 kohm, 1 us edges | 1.464 | rfpair_n | 777.2 | 1.8292 | pass | `build/wake-vce/slow_cold_temp_125/en_1k_1us` |
| slow_cold | 125 | VCC from 0 V over 20 ns, EN and code pins on VCC | 1.135 | rfpair_n | 140.4 | 1.8292 | pass | `build/wake-vce/slow_cold_temp_125/ramp_20ns` |
| slow_cold | 125 | VCC from 0 V over 1 us, EN and code pins on VCC | 0.945 | bias | 736.8 | 1.8292 | pass | `build/wake-vce/slow_cold_temp_125/ramp_1us` |
| fast_hot | -40 | power bench: EN from a source, 1 ns edges | 1.452 | rfpair_n | 104.0 | 1.7130 | pass | `build/wake-vce/power/spec/power/fast_hot_temp_-40.0_vdd_3.465` |
| fast_hot | -40 | EN through 1 kohm, 10 ns edges | 1.454 | rfpair_n | 111.1 | 1.7130 | pass | `build/wake-vce/fast_hot_temp_-40/en_1k_10ns` |
| fast_hot | -40 | EN through 1 kohm, 1 us edges | 1.454 | rfpair_n | 725.0 | 1.7130 | pass | `build/wake-vce/fast_hot_temp_-40/en_1k_1us` |
| fast_hot | -40 | VCC from 0 V over 20 ns, EN and code pins on VCC | 1.117 | rfpair_n | 108.0 | 1.7130 | pass | `build/wake-vce/fast_hot_temp_-40/ramp_20ns` |
| fast_hot | -40 | VCC from 0 V over 1 us, EN and code pins on VCC | 1.068 | bias | 809.6 | 1.7130 | pass | `build/wake-vce/fast_hot_temp_-40/ramp_1us` |
| fast_hot | 125 | power bench: EN from a source, 1 ns edges | 1.414 | rfpair_n | 115.8 | 1.8382 | pass | `build/wake-vce/power/spec/power/fast_hot_temp_125.0_vdd_3.465` |
| fast_hot | 125 | EN through 1 kohm, 10 ns edges | 1.414 | rfpair_n | 122.7 | 1.8382 | pass | `build/wake-vce/fast_hot_temp_125/en_1k_10ns` |
| fast_hot | 125 | EN through 1 kohm, 1 us edges | 1.414 | rfpair_n | 743.5 | 1.8382 | pass | `build/wake-vce/fast_hot_temp_125/en_1k_1us` |
| fast_hot | 125 | VCC from 0 V over 20 ns, EN and code pins on VCC | 1.112 | rfpair_n | 118.9 | 1.8382 | pass | `build/wake-vce/fast_hot_temp_125/ramp_20ns` |
| fast_hot | 125 | VCC from 0 V over 1 us, EN and code pins on VCC | 0.923 | bias | 721.5 | 1.8382 | pass | `build/wake-vce/fast_hot_temp_125/ramp_1us` |

30 of 30 runs pass.

## Runs

Made by `make wake-vce` (`python3 benches/wake_vce.py`) at commit 4ac84db. The netlists and the power bench's own runs come from `signoff sim signoff/enkdoubler20.toml power --corner tt,slow_cold,fast_hot --at temp=-40,125 --at vdd=3.465 -j 6 --out build/wake-vce/power`. Every other run is a deck of this script's in its own folder under build/wake-vce, beside its log and waveforms, that includes the header and cells.spice of the signoff run of its models and temperature, the top level, the bench's source with its own EN or supply lines, and runs as `ngspice -b NAME.sp` on one thread with a 0.5 ns largest step; the power bench's own runs take 2 ns.

This document was written by `python3 benches/wake_vce.py --reuse`, which kept the runs that an earlier `make wake-vce` had left in build/wake-vce wherever their decks were unchanged, and ran the rest.
