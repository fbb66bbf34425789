# Trim yield over 10,000 model dies

Each die is trimmed by the SAR on the model at 27 C and 3.3 V and its code is held at the corner (`make model-records`, seed 2026). The model's k_LO, V_LO, DAC step, tank rejection and the drawn core's own offset come from the model bench at each corner (signoff sim signoff/enkdoubler20.toml model --corner tt,slow_cold,fast_hot --out build/records/corner -j 3) and at 27 C and 3.3 V for each process (signoff sim signoff/enkdoubler20.toml model --corner slow_cold,fast_hot --out build/records/trim -j 2 --at temp=27 --at vdd=3.3).

A die's random offset along the trim axis is normal with 3.23 mV at 1 sigma at 27 C, LO-referred, and it scales with V_T to the corner. The npn13G2's 10% area mismatch gives it three parts, counted in the netlists: the quad (4 units a device) at 2.3 times its static offset, the followers (16 units a side) at 1.3 times, and the RF pair (30 units a side) at 0.59 times. The same RF pair offset also leaks across the axis at 0.51 times, and no code reaches that part. Both come from `make rf-pair` (doc/rf-pair.md), top runs on the extracted core with 2% more emitter area on one side of the RF pair and then the other: 0.59 is the largest part along the axis over tt, slow_cold and fast_hot (slow_cold) and 0.51 the largest across it (tt).

The rest of the part across the axis has no block-level origin that we have isolated, so its spread is the RMS over the trim samples of the sign-off run (`signoff run signoff/enkdoubler20.toml`, in `build/signoff/enkdoubler20`) at the same corner. Those samples already hold the RF pair's own part across the axis, so the block statistics count it twice.

Because that offset model rests on dynamic factors measured on three samples, each corner is also run with the offset spread of the sign-off samples themselves (standard deviation of their f0 null).

| Corner | Offsets from | Null spread (mV, 1 sigma) | Quad (mV) | Followers (mV) | RF pair along (mV) | RF pair across (dBc, 1 sigma) | Untrimmed spread of the samples (dBc, RMS) | k_LO | Dies on a rail | f0 before trim, worst (dBc) | f0 after trim, worst (dBc) | 0.1% point after trim (dBc) | Below 35 dBc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | block statistics | 3.23 | 2.97 | 1.19 | 0.39 | 69.1 | 62.0 (10 samples) | 1.35 | 1219 (12.2%) | 37.3 | 41.7 | 45.1 | 0 |
| tt | sign-off samples | 3.17 | in the null | in the null | in the null | in the samples | 62.0 (10 samples) | 1.35 | 1179 (11.8%) | 37.1 | 41.4 | 45.7 | 0 |
| slow_cold | block statistics | 3.23 | 2.97 | 1.19 | 0.39 | 71.4 | 62.9 (10 samples) | 1.47 | 1317 (13.2%) | 39.7 | 46.3 | 49.6 | 0 |
| slow_cold | sign-off samples | 2.99 | in the null | in the null | in the null | in the samples | 62.9 (10 samples) | 1.47 | 1049 (10.5%) | 40.6 | 48.5 | 51.2 | 0 |
| fast_hot | block statistics | 3.23 | 2.97 | 1.19 | 0.39 | 65.7 | 58.6 (10 samples) | 1.36 | 1148 (11.5%) | 34.5 | 37.9 | 40.4 | 0 |
| fast_hot | sign-off samples | 3.09 | in the null | in the null | in the null | in the samples | 58.6 (10 samples) | 1.36 | 1017 (10.2%) | 34.7 | 38.5 | 41.1 | 0 |

No model die may read below 35 dBc at any corner. Met.
At most 1% of the dies should end on a rail. Missed: 12.2% at tt (block statistics), 11.8% at tt (sign-off samples), 13.2% at slow_cold (block statistics), 10.5% at slow_cold (sign-off samples), 11.5% at fast_hot (block statistics), 10.2% at fast_hot (sign-off samples).
