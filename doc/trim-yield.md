# Trim yield over 10,000 model dies

Each die is trimmed by the SAR on the model at 27 C and 3.3 V and its code is held at the corner (`make model-records`, seed 2026). The model's k_LO, V_LO, DAC step, tank rejection and the drawn core's own offset come from the model bench at each corner (signoff sim signoff/enkdoubler20.toml model --corner tt,slow_cold,fast_hot --out build/records/corner -j 3) and at 27 C and 3.3 V for each process (signoff sim signoff/enkdoubler20.toml model --corner slow_cold,fast_hot --out build/records/trim -j 2 --at temp=27 --at vdd=3.3).

A die's random offset along the trim axis is normal with 3.23 mV at 1 sigma at 27 C, LO-referred, and it scales with V_T to the corner. The npn13G2's 10% area mismatch gives it three parts, counted in the netlists: the quad (4 units a device) at 2.3 times its static offset, the followers (16 units a side) at 1.3 times, and the RF pair (30 units a side) at 0.59 times. The same RF pair offset also leaks across the axis at 0.51 times, and no code reaches that part. Both come from `make rf-pair` (doc/rf-pair.md), top runs on the extracted core with 2% more emitter area on one side of the RF pair and then the other: 0.59 is the largest part along the axis over tt, slow_cold and fast_hot (slow_cold) and 0.51 the largest across it (tt).

The rest of the part across the axis has no block-level origin that we have isolated, so its spread is the RMS over the trim samples of the sign-off run (`signoff run signoff/enkdoubler20.toml`, in `build/signoff/enkdoubler20`) at the same corner. Those samples already hold the RF pair's own part across the axis, so the block statistics count it twice.

Because that offset model rests on dynamic factors measured on three samples, each corner is also run with the offset spread of the sign-off samples themselves (standard deviation of their f0 null).

| Corner | Offsets from | Null spread (mV, 1 sigma) | Quad (mV) | Followers (mV) | RF pair along (mV) | RF pair across (dBc, 1 sigma) | Untrimmed spread of the samples (dBc, RMS) | k_LO | Dies on a rail | f0 before trim, worst (dBc) | f0 after trim, worst (dBc) | 0.1% point after trim (dBc) | Below 35 dBc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | block statistics | 3.23 | 2.97 | 1.19 | 0.39 | 69.9 | 64.0 (10 samples) | 1.41 | 1056 (10.6%) | 38.5 | 43.1 | 46.4 | 0 |
| tt | sign-off samples | 2.58 | in the null | in the null | in the null | in the samples | 64.0 (10 samples) | 1.41 | 442 (4.4%) | 40.1 | 46.1 | 51.0 | 0 |
| slow_cold | block statistics | 3.23 | 2.97 | 1.19 | 0.39 | 73.2 | 61.6 (10 samples) | 1.36 | 1135 (11.3%) | 41.2 | 47.5 | 50.9 | 0 |
| slow_cold | sign-off samples | 2.67 | in the null | in the null | in the null | in the samples | 61.6 (10 samples) | 1.36 | 575 (5.8%) | 43.1 | 49.7 | 51.2 | 0 |
| fast_hot | block statistics | 3.23 | 2.97 | 1.19 | 0.39 | 66.1 | 64.8 (10 samples) | 1.48 | 949 (9.5%) | 34.3 | 37.7 | 41.4 | 0 |
| fast_hot | sign-off samples | 2.42 | in the null | in the null | in the null | in the samples | 64.8 (10 samples) | 1.48 | 258 (2.6%) | 36.6 | 41.4 | 46.2 | 0 |

No model die may read below 35 dBc at any corner. Met.
At most 1% of the dies should end on a rail. Missed: 10.6% at tt (block statistics), 4.4% at tt (sign-off samples), 11.3% at slow_cold (block statistics), 5.8% at slow_cold (sign-off samples), 9.5% at fast_hot (block statistics), 2.6% at fast_hot (sign-off samples).
