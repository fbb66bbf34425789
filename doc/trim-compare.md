# Trim search against a full sweep

Made by `make trim-compare` (`python3 benches/trim_compare.py`) at commit bbd3561-dirty, on the extracted core with the schematic bias, level shifter and buffer. It runs the trim bench with `signoff sim signoff/enkdoubler20.toml trim --corner tt --samples 9 -j 3 --out build/trim-compare/tt` and `signoff sim signoff/enkdoubler20.toml trim --corner slow_cold,fast_hot --samples 4 --at temp=27 --at vdd=3.3 -j 4 --out build/trim-compare/other`, then runs every trim code of tt sample 1, tt sample 3, tt sample 9, slow_cold sample 4, fast_hot sample 4 on its own fresh transient of 3 ns at 1 ps steps (f0 over the last 10 cycles) at 27 C and 3.3 V, on the header and cells that signoff wrote for each sample. The slow_cold and fast_hot samples use those corners' process, resistor, capacitor and HBT models. The SAR passes when its code lies within one code of the code with the smallest f0.

| Models | Sample | SAR code | Best code | Apart | f0 at SAR code (dBc) | f0 at best code (dBc) | f0 at code 16 (dBc) | Bench, held (dBc) | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 16 | 16 | 0 | 68.8 | 68.8 | 68.8 | 68.7 | pass |
| tt | 9 | 17 | 17 | 0 | 59.1 | 59.1 | 58.2 | 58.9 | pass |
| slow_cold | 4 | 25 | 25 | 0 | 70.4 | 70.4 | 50.4 | 70.5 | pass |

The bench's decisions, as code and the way the bit went:

- tt sample 1: 16:up, 24:down, 20:down, 18:down, 17:down
- tt sample 9: 16:up, 24:down, 20:down, 18:down, 17:up
- slow_cold sample 4: 16:up, 24:up, 28:down, 26:down, 25:up

f0 by code on the full-length runs, as its magnitude and its part along the trim axis (f0 at code 31 less f0 at code 0), in mV:

| Code | tt 1 | along | tt 9 | along | slow_cold 4 | along |
|---|---|---|---|---|---|---|
| 0 | 3.561 | -3.555 | 3.962 | -3.907 | 5.197 | -5.194 |
| 1 | 3.348 | -3.342 | 3.747 | -3.690 | 4.995 | -4.992 |
| 2 | 3.124 | -3.119 | 3.526 | -3.465 | 4.786 | -4.783 |
| 3 | 2.911 | -2.905 | 3.311 | -3.248 | 4.583 | -4.581 |
| 4 | 2.682 | -2.675 | 3.088 | -3.017 | 4.367 | -4.364 |
| 5 | 2.469 | -2.462 | 2.874 | -2.800 | 4.165 | -4.162 |
| 6 | 2.246 | -2.238 | 2.656 | -2.575 | 3.956 | -3.952 |
| 7 | 2.032 | -2.025 | 2.443 | -2.358 | 3.753 | -3.750 |
| 8 | 1.797 | -1.786 | 2.219 | -2.118 | 3.535 | -3.530 |
| 9 | 1.584 | -1.573 | 2.010 | -1.901 | 3.332 | -3.328 |
| 10 | 1.363 | -1.349 | 1.799 | -1.676 | 3.123 | -3.118 |
| 11 | 1.150 | -1.136 | 1.595 | -1.459 | 2.920 | -2.916 |
| 12 | 0.926 | -0.905 | 1.393 | -1.228 | 2.705 | -2.699 |
| 13 | 0.717 | -0.692 | 1.201 | -1.011 | 2.502 | -2.497 |
| 14 | 0.505 | -0.468 | 1.020 | -0.786 | 2.293 | -2.287 |
| 15 | 0.312 | -0.255 | 0.857 | -0.569 | 2.091 | -2.085 |
| 16 | 0.214 | -0.008 | 0.748 | -0.318 | 1.865 | -1.855 |
| 17 | 0.291 | +0.206 | 0.675 | -0.101 | 1.663 | -1.653 |
| 18 | 0.477 | +0.430 | 0.681 | +0.124 | 1.455 | -1.443 |
| 19 | 0.673 | +0.643 | 0.743 | +0.341 | 1.253 | -1.241 |
| 20 | 0.898 | +0.873 | 0.883 | +0.572 | 1.041 | -1.024 |
| 21 | 1.105 | +1.087 | 1.031 | +0.789 | 0.841 | -0.822 |
| 22 | 1.326 | +1.310 | 1.212 | +1.014 | 0.638 | -0.612 |
| 23 | 1.536 | +1.524 | 1.395 | +1.231 | 0.443 | -0.410 |
| 24 | 1.776 | +1.763 | 1.621 | +1.471 | 0.272 | -0.190 |
| 25 | 1.987 | +1.976 | 1.817 | +1.688 | 0.185 | +0.012 |
| 26 | 2.210 | +2.200 | 2.028 | +1.913 | 0.290 | +0.222 |
| 27 | 2.421 | +2.413 | 2.231 | +2.130 | 0.459 | +0.424 |
| 28 | 2.652 | +2.644 | 2.456 | +2.361 | 0.669 | +0.641 |
| 29 | 2.864 | +2.857 | 2.663 | +2.578 | 0.862 | +0.843 |
| 30 | 3.088 | +3.081 | 2.882 | +2.803 | 1.068 | +1.053 |
| 31 | 3.300 | +3.294 | 3.091 | +3.020 | 1.267 | +1.255 |

## Failures

- `signoff sim signoff/enkdoubler20.toml trim --corner slow_cold,fast_hot --samples 4 --at temp=27 --at vdd=3.3 -j 4 --out build/trim-compare/other` exited with status 1 (see build/trim-compare/other.log)
- tt sample 3: ngspice reported 'Note: Transient op started', see build/trim-compare/tt_sample_3/sweep.log
- fast_hot sample 4: build/trim-compare/other/spec/trim/fast_hot_temp_27.0_vdd_3.3_sample_4/command.log prints code 0 times, not once
