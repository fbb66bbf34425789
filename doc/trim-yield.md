# Trim yield over 10,000 model dies

Each die is trimmed by the SAR on the model at 27 C and 3.3 V and its code is held at the corner (`make model-records`, seed 2026). The model's k_LO, V_LO, DAC step, tank rejection and the drawn core's own offset come from the model bench at each corner (signoff sim signoff/enkdoubler20.toml model --corner tt,slow_cold,fast_hot --out build/records/corner -j 3) and at 27 C and 3.3 V for each process (signoff sim signoff/enkdoubler20.toml model --corner slow_cold,fast_hot --out build/records/trim -j 2 --at temp=27 --at vdd=3.3).

A die's random LO offset is normal with 3.42 mV at 1 sigma at 27 C: the quad (4 units a device) at 2.3 times and the followers (8 units a side) at 1.3 times their static offset from the npn13G2's 10% area mismatch, and it scales with V_T to the corner. The part across the trim axis has no block-level origin that we have isolated, so its spread is the RMS over the trim samples of the sign-off run (`signoff run signoff/enkdoubler20.toml`, in `build/signoff/enkdoubler20`) at the same corner.

Because that offset model rests on dynamic factors measured on three samples, each corner is also run with the offset spread of the sign-off samples themselves (standard deviation of their f0 null).

| Corner | Offset spread (mV, 1 sigma) | k_LO | Untrimmed spread (dBc, RMS) | Dies on a rail | f0 before trim, worst (dBc) | f0 after trim, worst (dBc) | 0.1% point after trim (dBc) | Below 35 dBc |
|---|---|---|---|---|---|---|---|---|
| tt | 3.42 (block statistics) | 1.33 | 60.2 (10 samples) | 1370 | 34.8 | 39.5 | 41.4 | 0 |
| tt | 2.98 (sign-off samples) | 1.33 | 60.2 (10 samples) | 896 | 35.9 | 41.4 | 43.6 | 0 |
| slow_cold | 3.42 (block statistics) | 1.25 | 61.4 (10 samples) | 1466 | 36.5 | 41.7 | 46.2 | 0 |
| slow_cold | 3.22 (sign-off samples) | 1.25 | 61.4 (10 samples) | 1244 | 37.0 | 42.6 | 47.3 | 0 |
| fast_hot | 3.42 (block statistics) | 1.40 | 57.9 (10 samples) | 1203 | 30.5 | 33.5 | 37.1 | 1 |
| fast_hot | 2.85 (sign-off samples) | 1.40 | 57.9 (10 samples) | 654 | 32.0 | 35.7 | 39.7 | 0 |
