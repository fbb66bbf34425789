# Largest Vce through wake-ups and supply ramps

No npn13G2 may see 1.6 V collector-emitter at 3.465 V. The power bench's rows hold that through the power-down and the wake-up from EN at fast_hot and on fast_hot's models at -40 C. This record adds the tt and ss models, EN driven through 1 kohm with slow edges, and the supply ramped from 0 V, all at 3.465 V and at -40 and 125 C, with the LO off and code 31. Each figure is the largest Vce of any npn13G2 group over the whole run, on the extracted core with the schematic bias, level shifter and buffer. The time is counted from EN starting to rise, or from the start of the supply ramp. A run passes when that Vce stays under 1.6 V and, at its end, the tail current and VBRF are within 1% of the power bench's settled levels (its last 100 ns).

| Models | Temperature (C) | Case | Largest Vce (V) | Group | At (ns) | VBRF at the end (V) | Result | Run |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | power bench: EN from a source, 1 ns edges | 1.088 | outbuf_p | 108.8 | 1.7126 | pass | `build/wake-vce/power/spec/power/tt_temp_-40.0_vdd_3.465` |
| tt | -40 | EN through 1 kohm, 10 ns edges | 1.088 | outbuf_p | 115.6 | 1.7126 | pass | `build/wake-vce/tt_temp_-40/en_1k_10ns` |
| tt | -40 | EN through 1 kohm, 1 us edges | 1.088 | outbuf_p | 734.6 | 1.7126 | pass | `build/wake-vce/tt_temp_-40/en_1k_1us` |
| tt | -40 | VCC from 0 V over 20 ns, EN and code pins on VCC | 1.124 | loshift_n | 13.4 | 1.7126 | pass | `build/wake-vce/tt_temp_-40/ramp_20ns` |
| tt | -40 | VCC from 0 V over 1 us, EN and code pins on VCC | 1.087 | bias | 877.1 | 1.7126 | pass | `build/wake-vce/tt_temp_-40/ramp_1us` |
| tt | 125 | power bench: EN from a source, 1 ns edges | 1.067 | outbuf_p | 108.4 | 1.8367 | pass | `build/wake-vce/power/spec/power/tt_temp_125.0_vdd_3.465` |
| tt | 125 | EN through 1 kohm, 10 ns edges | 1.064 | outbuf_p | 115.6 | 1.8367 | pass | `build/wake-vce/tt_temp_125/en_1k_10ns` |
| tt | 125 | EN through 1 kohm, 1 us edges | 1.065 | outbuf_p | 740.6 | 1.8367 | pass | `build/wake-vce/tt_temp_125/en_1k_1us` |
| tt | 125 | VCC from 0 V over 20 ns, EN and code pins on VCC | 0.921 | outbuf_p | 96.1 | 1.8367 | pass | `build/wake-vce/tt_temp_125/ramp_20ns` |
| tt | 125 | VCC from 0 V over 1 us, EN and code pins on VCC | 0.959 | rfpair_p | 796.7 | 1.8367 | pass | `build/wake-vce/tt_temp_125/ramp_1us` |
| slow_cold | -40 | power bench: EN from a source, 1 ns edges | 1.089 | outbuf_p | 123.0 | 1.7086 | pass | `build/wake-vce/power/spec/power/slow_cold_temp_-40.0_vdd_3.465` |
| slow_cold | -40 | EN through 1 kohm, 10 ns edges | 1.088 | outbuf_p | 130.0 | 1.7086 | pass | `build/wake-vce/slow_cold_temp_-40/en_1k_10ns` |
| slow_cold | -40 | EN through 1 kohm, 1 us edges | 1.088 | outbuf_p | 754.2 | 1.7086 | pass | `build/wake-vce/slow_cold_temp_-40/en_1k_1us` |
| slow_cold | -40 | VCC from 0 V over 20 ns, EN and code pins on VCC | 1.199 | loshift_n | 14.0 | 1.7086 | pass | `build/wake-vce/slow_cold_temp_-40/ramp_20ns` |
| slow_cold | -40 | VCC from 0 V over 1 us, EN and code pins on VCC | 1.095 | bias | 880.6 | 1.7086 | pass | `build/wake-vce/slow_cold_temp_-40/ramp_1us` |
| slow_cold | 125 | power bench: EN from a source, 1 ns edges | 1.073 | outbuf_p | 122.8 | 1.8273 | pass | `build/wake-vce/power/spec/power/slow_cold_temp_125.0_vdd_3.465` |
| slow_cold | 125 | EN through 1 kohm, 10 ns edges | 1.070 | outbuf_p | 130.0 | 1.8273 | pass | `build/wake-vce/slow_cold_temp_125/en_1k_10ns` |
| slow_cold | 125 | EN through 1 kohm, 1 us edges | 1.071 | outbuf_p | 759.3 | 1.8273 | pass | `build/wake-vce/slow_cold_temp_125/en_1k_1us` |
| slow_cold | 125 | VCC from 0 V over 20 ns, EN and code pins on VCC | 0.986 | loshift_n | 20.0 | 1.8273 | pass | `build/wake-vce/slow_cold_temp_125/ramp_20ns` |
| slow_cold | 125 | VCC from 0 V over 1 us, EN and code pins on VCC | 0.957 | rfpair_p | 802.7 | 1.8273 | pass | `build/wake-vce/slow_cold_temp_125/ramp_1us` |
| fast_hot | -40 | power bench: EN from a source, 1 ns edges | 1.088 | outbuf_p | 95.3 | 1.7133 | pass | `build/wake-vce/power/spec/power/fast_hot_temp_-40.0_vdd_3.465` |
| fast_hot | -40 | EN through 1 kohm, 10 ns edges | 1.088 | outbuf_p | 102.1 | 1.7133 | pass | `build/wake-vce/fast_hot_temp_-40/en_1k_10ns` |
| fast_hot | -40 | EN through 1 kohm, 1 us edges | 1.087 | outbuf_p | 716.0 | 1.7133 | pass | `build/wake-vce/fast_hot_temp_-40/en_1k_1us` |
| fast_hot | -40 | VCC from 0 V over 20 ns, EN and code pins on VCC | 1.056 | loshift_n | 12.9 | 1.7133 | pass | `build/wake-vce/fast_hot_temp_-40/ramp_20ns` |
| fast_hot | -40 | VCC from 0 V over 1 us, EN and code pins on VCC | 1.080 | bias | 874.4 | 1.7133 | pass | `build/wake-vce/fast_hot_temp_-40/ramp_1us` |
| fast_hot | 125 | power bench: EN from a source, 1 ns edges | 1.061 | outbuf_p | 94.4 | 1.8381 | pass | `build/wake-vce/power/spec/power/fast_hot_temp_125.0_vdd_3.465` |
| fast_hot | 125 | EN through 1 kohm, 10 ns edges | 1.060 | outbuf_p | 101.5 | 1.8381 | pass | `build/wake-vce/fast_hot_temp_125/en_1k_10ns` |
| fast_hot | 125 | EN through 1 kohm, 1 us edges | 1.056 | outbuf_p | 722.4 | 1.8381 | pass | `build/wake-vce/fast_hot_temp_125/en_1k_1us` |
| fast_hot | 125 | VCC from 0 V over 20 ns, EN and code pins on VCC | 0.911 | bias | 653.8 | 1.8381 | pass | `build/wake-vce/fast_hot_temp_125/ramp_20ns` |
| fast_hot | 125 | VCC from 0 V over 1 us, EN and code pins on VCC | 0.960 | rfpair_p | 793.7 | 1.8381 | pass | `build/wake-vce/fast_hot_temp_125/ramp_1us` |

30 of 30 runs pass.

## Runs

Made by `make wake-vce` (`python3 benches/wake_vce.py`) at commit 52c3a40. The netlists and the power bench's own runs come from `signoff sim signoff/enkdoubler20.toml power --corner tt,slow_cold,fast_hot --at temp=-40,125 --at vdd=3.465 -j 6 --out build/wake-vce/power`. Every other run is a deck of this script's in its own folder under build/wake-vce, beside its log and waveforms, that includes the header and cells.spice of the signoff run of its models and temperature, the top level, the bench's source with its own EN or supply lines, and runs as `ngspice -b NAME.sp` on one thread with a 0.5 ns largest step; the power bench's own runs take 2 ns.
