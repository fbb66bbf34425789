# 2f0 power at fast_hot, 9.5 GHz

The first whole sign-off run missed the p2f0 row by 0.22 dB: -4.22 dBm at fast_hot and 9.5 GHz input. Power rose across the band at every corner (1.1 to 1.3 dB from 9.5 to 10.5 GHz), so the tank sat above 21 GHz, and the bcs rppd corner lowers the tank's load resistors by 10% on top of the hot RF pair's lower gain.

The tank halves went from 0.6 nH to 0.64 nH, which moves its resonance down by about 3%. The band bench then read -3.70 dBm at fast_hot (9.5 GHz), -2.11 dBm at tt and -0.70 dBm at slow_cold, with 0.84 to 1.02 dB of flatness.

Runs: whole `signoff run` before the change, band bench at the three corners after it, schematic.
