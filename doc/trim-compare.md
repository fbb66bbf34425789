# Trim search against a full sweep

Made by `make trim-compare` (`python3 benches/trim_compare.py`) at commit 9f814fb, on the extracted core with the schematic bias, level shifter and buffer. It runs `signoff sim signoff/enkdoubler20.toml trim --corner tt --samples 10 -j 3 --out build/trim-compare/signoff`, then runs every trim code of samples 1, 3, 9 on its own fresh transient of 5 ns (f0 over the last 20 cycles) at 27 C and 3.3 V, on the header and cells that signoff wrote for each sample. The SAR passes when its code lies within one code of the code with the smallest f0.

| Sample | SAR code | Best code | Apart | f0 at SAR code (dBc) | f0 at best code (dBc) | f0 at code 16 (dBc) | Bench, held (dBc) | Result |
|---|---|---|---|---|---|---|---|---|
| 3 | 19 | 22 | 3 | 53.0 | 54.7 | 49.9 | 53.6 | FAIL |
| 9 | 3 | 9 | 6 | 49.9 | 56.6 | 48.8 | 49.5 | FAIL |

f0 by code on the full-length runs, as its magnitude and its part along the trim axis (f0 at code 31 less f0 at code 0), in mV:

| Code | Sample 3 | along | Sample 9 | along |
|---|---|---|---|---|
| 0 | 5.219 | -5.138 | 2.297 | -2.186 |
| 1 | 4.870 | -4.777 | 2.007 | -1.866 |
| 2 | 4.644 | -4.546 | 1.792 | -1.631 |
| 3 | 4.426 | -4.326 | 1.588 | -1.412 |
| 4 | 4.194 | -4.085 | 1.384 | -1.168 |
| 5 | 3.977 | -3.865 | 1.196 | -0.949 |
| 6 | 3.753 | -3.634 | 1.021 | -0.714 |
| 7 | 3.536 | -3.414 | 0.870 | -0.494 |
| 8 | 3.300 | -3.159 | 0.780 | -0.234 |
| 9 | 3.086 | -2.939 | 0.731 | -0.014 |
| 10 | 2.867 | -2.709 | 0.764 | +0.220 |
| 11 | 2.655 | -2.489 | 0.843 | +0.440 |
| 12 | 2.437 | -2.247 | 1.003 | +0.684 |
| 13 | 2.230 | -2.027 | 1.155 | +0.903 |
| 14 | 2.022 | -1.796 | 1.347 | +1.138 |
| 15 | 1.822 | -1.576 | 1.531 | +1.358 |
| 16 | 1.627 | -1.312 | 1.791 | +1.625 |
| 17 | 1.446 | -1.092 | 1.987 | +1.845 |
| 18 | 1.282 | -0.862 | 2.207 | +2.079 |
| 19 | 1.134 | -0.641 | 2.410 | +2.299 |
| 20 | 1.032 | -0.400 | 2.648 | +2.542 |
| 21 | 0.954 | -0.180 | 2.855 | +2.762 |
| 22 | 0.939 | +0.051 | 3.083 | +2.996 |
| 23 | 0.963 | +0.271 | 3.294 | +3.216 |
| 24 | 1.090 | +0.526 | 3.555 | +3.477 |
| 25 | 1.201 | +0.746 | 3.767 | +3.696 |
| 26 | 1.357 | +0.977 | 3.998 | +3.931 |
| 27 | 1.514 | +1.197 | 4.212 | +4.150 |
| 28 | 1.720 | +1.439 | 4.455 | +4.394 |
| 29 | 1.901 | +1.659 | 4.669 | +4.613 |
| 30 | 2.106 | +1.890 | 4.902 | +4.849 |
| 31 | 2.301 | +2.111 | 5.117 | +5.068 |

## Failures

- sample 1: ngspice reported 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xdut.xcore.x405:npn13g2_nx_vbic-instance q.xdut.xcore.x405.qnpn13g2', see /work/main/build/trim-compare/sample_1/sweep.log
- sample 3: the SAR chose code 19, 3 codes from the best code 22
- sample 9: the SAR chose code 3, 6 codes from the best code 9
