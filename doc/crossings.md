# Crossings

Each block's short bench at the crossings of the supply, temperature and process ranges, with every row judged by signoff sim at that corner. The runs use whatever netlist the models configuration names for each cell (the extracted core once it is drawn), so signoff's 'on the schematic' speaks of the bias, level shifter and buffer, which stay schematic. Made by `make crossings` (benches/crossings.py), which writes this file; a failed run or a missed row is listed as it came out.

## ss_hot

ss MOS, 3.135 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_hot --samples 0 --out build/crossings/ss_hot -j 5`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | -1.262 dBm | at least -4 | met on the schematic |
| function | -1.262 dBm | at least -4 | met on the schematic |
| f3_suppression | 61.0335 dBc | at least 30 | met on the schematic |
| p2f0 | -2.29243 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.85299 dB | at most 2 | met on the schematic |
| quadrature_error | 9.65276 deg | at most 10 | met on the schematic |
| supply_current | 23.3345 mA | at most 35 | met on the schematic |
| vce_max | 1.55059 V | at most 1.6 | met on the schematic |
| pole_q | 0.616289  | at most 0.7 | met on the schematic |
| kick | 0.504093 ns | at most 1 | met on the schematic |
| p2f0_stretch | -2.29243 dBm | at least -1 | missed on the schematic |

Figures as printed:

```
top ss_hot: p1_dbm=-57.733, p3_dbm=-63.737, f1_dbc=56.471, f3_dbc=62.475, quad_err_deg=4.8605, lo_mv=349.55, irf_min_ma=0.14736, irf_bias_ma=1.9667, tank_swing_v=0.30031, vce_max_v=1.3295, icc_ma=23.334, p2f0_dbm=-1.262
band ss_hot: p2f0_min_dbm=-2.2924, p2f0_var_db=1.853, f3_min_dbc=61.033, quad_err_max_deg=9.6528
pole ss_hot: q=0.61629, f90_ghz=8.3398, phase_10g_deg=-102.56
kick ss_hot: settle_ns=0.50409, supply_settle_ns=1.2055
dcop ss_hot: lo_base_v=3.1272, quad_base_v=2.3881, quad_emitter_v=1.6491, rf_base_v=1.4979, rf_emitter_v=0.83929, tail_v=0.8321, tank_centre_v=2.2886, outbuf_emitter_v=1.4598, vbrf_v=1.5142, rf_vbe_v=0.65859, quad_vbe_v=0.73898, lo_vbe_v=0.73571, idle_ma=23.319
dac ss_hot: trim_range_mv=5.4001, trim_step_max_mv=0.34841, trim_step_min_mv=0.34837, carry_step_mv=0.34837, offset_mv=7.5e-11
```

## ff_cold

ff MOS, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_cold --samples 0 --out build/crossings/ff_cold -j 5`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.442109 dBm | at least -4 | met on the schematic |
| function | 0.442109 dBm | at least -4 | met on the schematic |
| f3_suppression | 51.8801 dBc | at least 30 | met on the schematic |
| p2f0 | 0.0365212 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.559517 dB | at most 2 | met on the schematic |
| quadrature_error | 8.0358 deg | at most 10 | met on the schematic |
| supply_current | 26.8852 mA | at most 35 | met on the schematic |
| vce_max | 1.57843 V | at most 1.6 | met on the schematic |
| pole_q | 0.349361  | at most 0.7 | met on the schematic |
| kick | 0.332398 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.0365212 dBm | at least -1 | met on the schematic |

Figures as printed:

```
top ff_cold: p1_dbm=-55.963, p3_dbm=-52.436, f1_dbc=56.405, f3_dbc=52.879, quad_err_deg=4.5711, lo_mv=345.5, irf_min_ma=0.28103, irf_bias_ma=2.4775, tank_swing_v=0.37656, vce_max_v=1.5784, icc_ma=26.885, p2f0_dbm=0.44211
band ff_cold: p2f0_min_dbm=0.036521, p2f0_var_db=0.55952, f3_min_dbc=51.88, quad_err_max_deg=8.0358
pole ff_cold: q=0.34936, f90_ghz=9.6852, phase_10g_deg=-91.259
kick ff_cold: settle_ns=0.3324, supply_settle_ns=1.6149
dcop ff_cold: lo_base_v=3.4643, quad_base_v=2.591, quad_emitter_v=1.7153, rf_base_v=1.7374, rf_emitter_v=0.90869, tail_v=0.89965, tank_centre_v=2.5984, outbuf_emitter_v=1.6591, vbrf_v=1.7391, rf_vbe_v=0.82873, quad_vbe_v=0.87569, lo_vbe_v=0.87067, idle_ma=26.857
dac ff_cold: trim_range_mv=5.6645, trim_step_max_mv=0.36546, trim_step_min_mv=0.36543, carry_step_mv=0.36543, offset_mv=-2.9e-10
```

## ff_hot_low

ff MOS, 3.135 V, 125 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low -j 5`

signoff sim exited 1 with 11 rows read. Its last lines:

```
row p2f0_flatness, met on the schematic: 0.893163 dB (at most 2) at ff_hot_low
row quadrature_error, missed on the schematic: 10.2941 deg (at most 10) at ff_hot_low
row supply_current, met on the schematic: 28.9452 mA (at most 35) at ff_hot_low
row vce_max, met on the schematic: 1.57843 V (at most 1.6) at ff_hot_low temp=-40 vdd=3.465; 2 values from 1.2986 to 1.5784
row pole_q, met on the schematic: 0.513429 (at most 0.7) at ff_hot_low
row kick, met on the schematic: 0.412462 ns (at most 1) at ff_hot_low
row p2f0_stretch, missed on the schematic: -2.22165 dBm (at least -1) at ff_hot_low
Not a sign-off. Schematic of bias, loshift, outbuf; runs in build/crossings/ff_hot_low/spec
```

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | -1.62948 dBm | at least -4 | met on the schematic |
| function | -1.62948 dBm | at least -4 | met on the schematic |
| f3_suppression | 54.6481 dBc | at least 30 | met on the schematic |
| p2f0 | -2.22165 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.893163 dB | at most 2 | met on the schematic |
| quadrature_error | 10.2941 deg | at most 10 | missed on the schematic |
| supply_current | 28.9452 mA | at most 35 | met on the schematic |
| vce_max | 1.57843 V | at most 1.6 | met on the schematic |
| pole_q | 0.513429  | at most 0.7 | met on the schematic |
| kick | 0.412462 ns | at most 1 | met on the schematic |
| p2f0_stretch | -2.22165 dBm | at least -1 | missed on the schematic |

Figures as printed:

```
top ff_hot_low: p1_dbm=-56.647, p3_dbm=-57.424, f1_dbc=55.018, f3_dbc=55.794, quad_err_deg=5.9057, lo_mv=333.24, irf_min_ma=0.37578, irf_bias_ma=2.4092, tank_swing_v=0.29094, vce_max_v=1.2983, icc_ma=28.945, p2f0_dbm=-1.6295
band ff_hot_low: p2f0_min_dbm=-2.2216, p2f0_var_db=0.89316, f3_min_dbc=54.648, quad_err_max_deg=10.294
pole ff_hot_low: q=0.51343, f90_ghz=9.3191, phase_10g_deg=-94.081
kick ff_hot_low: settle_ns=0.41246, supply_settle_ns=1.6299
dcop ff_hot_low: lo_base_v=3.1325, quad_base_v=2.4071, quad_emitter_v=1.6817, rf_base_v=1.5445, rf_emitter_v=0.89798, tail_v=0.88919, tank_centre_v=2.2801, outbuf_emitter_v=1.4661, vbrf_v=1.5495, rf_vbe_v=0.64656, quad_vbe_v=0.72538, lo_vbe_v=0.7227, idle_ma=28.937
dac ff_hot_low: trim_range_mv=5.619, trim_step_max_mv=0.36253, trim_step_min_mv=0.36249, carry_step_mv=0.36249, offset_mv=-2.5e-10
```

## ss_passives_fast

ss MOS, 3.135 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_passives_fast --samples 0 --out build/crossings/ss_passives_fast -j 5`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.401329 dBm | at least -4 | met on the schematic |
| function | 0.401329 dBm | at least -4 | met on the schematic |
| f3_suppression | 51.8352 dBc | at least 30 | met on the schematic |
| p2f0 | -0.0045687 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.561611 dB | at most 2 | met on the schematic |
| quadrature_error | 7.83304 deg | at most 10 | met on the schematic |
| supply_current | 26.797 mA | at most 35 | met on the schematic |
| vce_max | 1.57931 V | at most 1.6 | met on the schematic |
| pole_q | 0.350452  | at most 0.7 | met on the schematic |
| kick | 0.33494 ns | at most 1 | met on the schematic |
| p2f0_stretch | -0.0045687 dBm | at least -1 | met on the schematic |

Figures as printed:

```
top ss_passives_fast: p1_dbm=-55.462, p3_dbm=-52.444, f1_dbc=55.863, f3_dbc=52.845, quad_err_deg=4.3398, lo_mv=345.47, irf_min_ma=0.27736, irf_bias_ma=2.4716, tank_swing_v=0.37645, vce_max_v=1.5723, icc_ma=26.797, p2f0_dbm=0.40133
band ss_passives_fast: p2f0_min_dbm=-0.0045687, p2f0_var_db=0.56161, f3_min_dbc=51.835, quad_err_max_deg=7.833
pole ss_passives_fast: q=0.35045, f90_ghz=9.6621, phase_10g_deg=-91.359
kick ss_passives_fast: settle_ns=0.33494, supply_settle_ns=1.6198
dcop ss_passives_fast: lo_base_v=3.1343, quad_base_v=2.2611, quad_emitter_v=1.3855, rf_base_v=1.409, rf_emitter_v=0.58036, tail_v=0.57135, tank_centre_v=2.2706, outbuf_emitter_v=1.3315, vbrf_v=1.4107, rf_vbe_v=0.82867, quad_vbe_v=0.87562, lo_vbe_v=0.87061, idle_ma=26.775
dac ss_passives_fast: trim_range_mv=5.6403, trim_step_max_mv=0.3639, trim_step_min_mv=0.36387, carry_step_mv=0.36387, offset_mv=-1.15e-10
```

## ff_passives_slow

ff MOS, 3.465 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_passives_slow --samples 0 --out build/crossings/ff_passives_slow -j 5`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | -1.12268 dBm | at least -4 | met on the schematic |
| function | -1.12268 dBm | at least -4 | met on the schematic |
| f3_suppression | 60.7954 dBc | at least 30 | met on the schematic |
| p2f0 | -2.14488 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.83211 dB | at most 2 | met on the schematic |
| quadrature_error | 9.45665 deg | at most 10 | met on the schematic |
| supply_current | 23.6349 mA | at most 35 | met on the schematic |
| vce_max | 1.54893 V | at most 1.6 | met on the schematic |
| pole_q | 0.614833  | at most 0.7 | met on the schematic |
| kick | 0.501271 ns | at most 1 | met on the schematic |
| p2f0_stretch | -2.14488 dBm | at least -1 | missed on the schematic |

Figures as printed:

```
top ff_passives_slow: p1_dbm=-57.491, p3_dbm=-63.303, f1_dbc=56.368, f3_dbc=62.18, quad_err_deg=4.6626, lo_mv=349.83, irf_min_ma=0.15043, irf_bias_ma=1.9714, tank_swing_v=0.30194, vce_max_v=1.3282, icc_ma=23.635, p2f0_dbm=-1.1227
band ff_passives_slow: p2f0_min_dbm=-2.1449, p2f0_var_db=1.8321, f3_min_dbc=60.795, quad_err_max_deg=9.4566
pole ff_passives_slow: q=0.61483, f90_ghz=8.362, phase_10g_deg=-102.33
kick ff_passives_slow: settle_ns=0.50127, supply_settle_ns=1.1953
dcop ff_passives_slow: lo_base_v=3.4571, quad_base_v=2.7174, quad_emitter_v=1.9783, rf_base_v=1.8254, rf_emitter_v=1.1668, tail_v=1.1596, tank_centre_v=2.6163, outbuf_emitter_v=1.7864, vbrf_v=1.8418, rf_vbe_v=0.65867, quad_vbe_v=0.73909, lo_vbe_v=0.73625, idle_ma=23.613
dac ff_passives_slow: trim_range_mv=5.4198, trim_step_max_mv=0.34969, trim_step_min_mv=0.34964, carry_step_mv=0.34964, offset_mv=-5.95e-10
```
