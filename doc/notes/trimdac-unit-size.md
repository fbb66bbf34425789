# Trim DAC unit size

The first DAC units were 3 um by 36 um (108 um2). Over 10 mismatch samples at typical the unit sigma was 0.27%, but the 15 to 16 carry step was off by 3.57% in one sample, against the 3% budget, because that step swaps 16 units for 15. The units went to 4 um by 50 um (200 um2, 0.5 V overdrive). The unit sigma dropped to 0.2% and the worst carry error to 2.6%.

Run: DAC block deck (dacblock bench) with LOP and LON held at 2.4 V, typical corner, 10 mismatch samples, schematic.
