# Trim search against a full sweep

Made by `make trim-compare` (`python3 benches/trim_compare.py`) at commit 1892ed7-dirty, on the extracted core with the schematic bias, level shifter and buffer. It runs the trim bench with `signoff sim signoff/enkdoubler20.toml trim --corner tt --samples 9 -j 3 --out build/trim-compare/tt` and `signoff sim signoff/enkdoubler20.toml trim --corner slow_cold,fast_hot --samples 4 --at temp=27 --at vdd=3.3 -j 4 --out build/trim-compare/other`, then runs every trim code of tt sample 1, tt sample 3, tt sample 9, slow_cold sample 4, fast_hot sample 4 on its own fresh transient of 3 ns at 1 ps steps (f0 over the last 10 cycles) at 27 C and 3.3 V, on the header and cells that signoff wrote for each sample. The slow_cold and fast_hot samples use those corners' process, resistor, capacitor and HBT models. The SAR passes when its code lies within one code of the code with the smallest f0. This record was written by `python3 benches/trim_compare.py --reuse`, which ran the sweeps alone on the trim bench's runs that an earlier `make trim-compare` had left in build/trim-compare.

| Models | Sample | SAR code | Best code | Apart | f0 at SAR code (dBc) | f0 at best code (dBc) | f0 at code 16 (dBc) | Bench, held (dBc) | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 18 | 18 | 0 | 67.7 | 67.7 | 58.8 | 67.3 | pass |
| tt | 3 | 8 | 8 | 0 | 59.0 | 59.0 | 47.9 | 58.6 | pass |
| tt | 9 | 12 | 12 | 0 | 63.5 | 63.5 | 53.8 | 62.9 | pass |
| slow_cold | 4 | 0 | 0 | 0 | 56.0 | 56.0 | 42.0 | 55.3 | pass |
| fast_hot | 4 | 1 | 1 | 0 | 72.5 | 72.5 | 41.4 | 74.8 | pass |

The bench's decisions, as code and the way the bit went:

- tt sample 1: 16:up, 24:down, 20:down, 18:up, 19:down
- tt sample 3: 16:down, 8:down, 4:up, 6:up, 7:up
- tt sample 9: 16:down, 8:up, 12:down, 10:up, 11:up
- slow_cold sample 4: 16:down, 8:down, 4:down, 2:down, 1:down, 0:down
- fast_hot sample 4: 16:down, 8:down, 4:down, 2:down, 1:down, 0:up

f0 by code on the full-length runs, as its magnitude and its part along the trim axis (f0 at code 31 less f0 at code 0), in mV:

| Code | tt 1 | along | tt 3 | along | tt 9 | along | slow_cold 4 | along | fast_hot 4 | along |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 4.401 | -4.398 | 2.076 | -1.999 | 2.844 | -2.824 | 0.786 | +0.346 | 0.335 | -0.326 |
| 1 | 4.174 | -4.171 | 1.860 | -1.768 | 2.623 | -2.603 | 0.884 | +0.554 | 0.105 | -0.080 |
| 2 | 3.930 | -3.927 | 1.624 | -1.520 | 2.389 | -2.366 | 1.040 | +0.776 | 0.193 | +0.180 |
| 3 | 3.703 | -3.700 | 1.416 | -1.289 | 2.167 | -2.145 | 1.193 | +0.984 | 0.431 | +0.426 |
| 4 | 3.444 | -3.440 | 1.172 | -1.026 | 1.919 | -1.890 | 1.406 | +1.220 | 0.692 | +0.688 |
| 5 | 3.217 | -3.213 | 0.985 | -0.795 | 1.698 | -1.668 | 1.582 | +1.427 | 0.937 | +0.934 |
| 6 | 2.973 | -2.969 | 0.796 | -0.546 | 1.467 | -1.432 | 1.787 | +1.650 | 1.196 | +1.194 |
| 7 | 2.746 | -2.742 | 0.671 | -0.316 | 1.248 | -1.210 | 1.974 | +1.857 | 1.442 | +1.441 |
| 8 | 2.475 | -2.468 | 0.559 | -0.037 | 1.003 | -0.944 | 2.223 | +2.106 | 1.706 | +1.704 |
| 9 | 2.248 | -2.241 | 0.603 | +0.194 | 0.793 | -0.722 | 2.416 | +2.313 | 1.952 | +1.951 |
| 10 | 2.005 | -1.997 | 0.720 | +0.443 | 0.587 | -0.486 | 2.631 | +2.536 | 2.211 | +2.210 |
| 11 | 1.778 | -1.771 | 0.890 | +0.673 | 0.411 | -0.264 | 2.827 | +2.744 | 2.458 | +2.457 |
| 12 | 1.520 | -1.510 | 1.093 | +0.937 | 0.335 | -0.009 | 3.062 | +2.980 | 2.719 | +2.718 |
| 13 | 1.294 | -1.283 | 1.302 | +1.167 | 0.384 | +0.212 | 3.261 | +3.187 | 2.965 | +2.965 |
| 14 | 1.052 | -1.039 | 1.528 | +1.416 | 0.553 | +0.449 | 3.479 | +3.410 | 3.224 | +3.224 |
| 15 | 0.827 | -0.813 | 1.748 | +1.647 | 0.738 | +0.670 | 3.680 | +3.617 | 3.471 | +3.470 |
| 16 | 0.566 | -0.528 | 2.002 | +1.929 | 1.025 | +0.958 | 3.951 | +3.881 | 3.748 | +3.747 |
| 17 | 0.356 | -0.301 | 2.229 | +2.160 | 1.230 | +1.180 | 4.152 | +4.089 | 3.994 | +3.993 |
| 18 | 0.202 | -0.057 | 2.470 | +2.409 | 1.459 | +1.416 | 4.372 | +4.312 | 4.253 | +4.252 |
| 19 | 0.248 | +0.170 | 2.698 | +2.639 | 1.672 | +1.637 | 4.574 | +4.519 | 4.500 | +4.499 |
| 20 | 0.474 | +0.430 | 2.953 | +2.902 | 1.926 | +1.892 | 4.811 | +4.756 | 4.761 | +4.760 |
| 21 | 0.683 | +0.657 | 3.182 | +3.133 | 2.141 | +2.114 | 5.014 | +4.963 | 5.007 | +5.007 |
| 22 | 0.921 | +0.901 | 3.426 | +3.382 | 2.375 | +2.350 | 5.235 | +5.185 | 5.266 | +5.266 |
| 23 | 1.141 | +1.128 | 3.656 | +3.612 | 2.593 | +2.572 | 5.438 | +5.393 | 5.513 | +5.512 |
| 24 | 1.417 | +1.402 | 3.927 | +3.891 | 2.862 | +2.838 | 5.690 | +5.641 | 5.776 | +5.775 |
| 25 | 1.640 | +1.629 | 4.157 | +4.121 | 3.080 | +3.060 | 5.894 | +5.849 | 6.022 | +6.021 |
| 26 | 1.883 | +1.873 | 4.403 | +4.370 | 3.315 | +3.296 | 6.115 | +6.072 | 6.281 | +6.281 |
| 27 | 2.107 | +2.099 | 4.634 | +4.600 | 3.534 | +3.518 | 6.320 | +6.279 | 6.527 | +6.527 |
| 28 | 2.368 | +2.360 | 4.893 | +4.863 | 3.790 | +3.772 | 6.557 | +6.515 | 6.788 | +6.788 |
| 29 | 2.593 | +2.586 | 5.123 | +5.094 | 4.009 | +3.994 | 6.762 | +6.723 | 7.034 | +7.034 |
| 30 | 2.837 | +2.830 | 5.370 | +5.342 | 4.245 | +4.230 | 6.983 | +6.946 | 7.293 | +7.293 |
| 31 | 3.062 | +3.057 | 5.601 | +5.572 | 4.465 | +4.452 | 7.188 | +7.153 | 7.539 | +7.539 |
