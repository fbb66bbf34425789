# Crossings

Each block's short bench at the crossings of the supply, temperature and process ranges, with every row judged by signoff sim at that corner. The runs use whatever netlist the models configuration names for each cell (the extracted core once it is drawn), so signoff's 'on the schematic' speaks of the bias, level shifter and buffer, which stay schematic. Made by `make crossings` (benches/crossings.py), which writes this file; a failed run or a missed row is listed as it came out.

## ss_hot

ss MOS, 3.135 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_hot --samples 0 --out build/crossings/ss_hot -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.84837 dBm | at least -4 | met on the schematic |
| function | 1.84837 dBm | at least -4 | met on the schematic |
| f3_suppression | 54.6024 dBc | at least 30 | met on the schematic |
| p2f0 | 0.93254 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.31594 dB | at most 2 | met on the schematic |
| quadrature_error | 7.41718 deg | at most 10 | met on the schematic |
| supply_current | 23.3615 mA | at most 35 | met on the schematic |
| vce_max | 1.24066 V | at most 1.6 | met on the schematic |
| pole_q | 0.476559  | at most 0.7 | met on the schematic |
| kick | 0.609085 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.93254 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.12238 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.24485 V | at most 1.6 | met on the schematic |
| pole_quadrature | -97.0266 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ss_hot: p1_dbm=-56.658, p3_dbm=-54.106, f1_dbc=58.507, f3_dbc=55.954, quad_err_deg=4.1138, quad_signed_deg=4.1138, lo_mv=330.78, irf_min_ma=0.092888, irf_bias_ma=1.9623, tank_swing_v=0.38405, vce_max_v=1.1218, quad_vbc_max_v=0.59469, icc_ma=23.361, p2f0_dbm=1.8484
band ss_hot: p2f0_min_dbm=0.93254, p2f0_var_db=1.3159, f3_min_dbc=54.602, quad_err_max_deg=7.4172, vce_max_v=1.1224, quad_vbc_max_v=0.59498
pole ss_hot: q=0.47656, f90_ghz=8.7545, phase_10g_deg=-97.027, phase_fin_deg=-97.027
kick ss_hot: settle_ns=0.60908, supply_settle_ns=0.59294
dcop ss_hot: lo_base_v=3.1274, quad_base_v=2.4174, quad_emitter_v=1.6787, rf_base_v=1.4632, rf_emitter_v=0.77887, tail_v=0.76836, tank_centre_v=2.3605, outbuf_emitter_v=1.5328, vbrf_v=1.4795, rf_vbe_v=0.68436, quad_vbe_v=0.73872, lo_vbe_v=0.70657, idle_ma=23.342
dac ss_hot: trim_range_mv=5.3366, trim_step_max_mv=0.34589, trim_step_min_mv=0.34293, carry_step_mv=0.34436, offset_mv=0.00037414
```

## ff_cold

ff MOS, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_cold --samples 0 --out build/crossings/ff_cold -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.56032 dBm | at least -4 | met on the schematic |
| function | 1.56032 dBm | at least -4 | met on the schematic |
| f3_suppression | 47.0349 dBc | at least 30 | met on the schematic |
| p2f0 | 1.42966 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.130666 dB | at most 2 | met on the schematic |
| quadrature_error | 6.3962 deg | at most 10 | met on the schematic |
| supply_current | 26.8883 mA | at most 35 | met on the schematic |
| vce_max | 1.27075 V | at most 1.6 | met on the schematic |
| pole_q | 0.24209  | at most 0.7 | met on the schematic |
| kick | 0.385894 ns | at most 1 | met on the schematic |
| p2f0_stretch | 1.42966 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.27183 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.27183 V | at most 1.6 | met on the schematic |
| pole_quadrature | -88.7926 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_cold: p1_dbm=-54.788, p3_dbm=-45.973, f1_dbc=56.348, f3_dbc=47.533, quad_err_deg=4.4729, quad_signed_deg=-4.4729, lo_mv=333.45, irf_min_ma=0.24839, irf_bias_ma=2.474, tank_swing_v=0.40169, vce_max_v=1.2708, quad_vbc_max_v=0.62068, icc_ma=26.888, p2f0_dbm=1.5603
band ff_cold: p2f0_min_dbm=1.4297, p2f0_var_db=0.13067, f3_min_dbc=47.035, quad_err_max_deg=6.3962, vce_max_v=1.2718, quad_vbc_max_v=0.62506
pole ff_cold: q=0.24209, f90_ghz=10.437, phase_10g_deg=-88.793, phase_fin_deg=-88.793
kick ff_cold: settle_ns=0.38589, supply_settle_ns=1.0996
dcop ff_cold: lo_base_v=3.4643, quad_base_v=2.608, quad_emitter_v=1.7322, rf_base_v=1.7182, rf_emitter_v=0.87459, tail_v=0.86137, tank_centre_v=2.5685, outbuf_emitter_v=1.6304, vbrf_v=1.7198, rf_vbe_v=0.84364, quad_vbe_v=0.87576, lo_vbe_v=0.85375, idle_ma=26.868
dac ff_cold: trim_range_mv=5.5913, trim_step_max_mv=0.36109, trim_step_min_mv=0.3605, carry_step_mv=0.36071, offset_mv=0.00033984
```

## ff_hot_low

ff MOS, 3.135 V, 125 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.770683 dBm | at least -4 | met on the schematic |
| function | 0.770683 dBm | at least -4 | met on the schematic |
| f3_suppression | 49.1267 dBc | at least 30 | met on the schematic |
| p2f0 | 0.450853 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.31983 dB | at most 2 | met on the schematic |
| quadrature_error | 7.5081 deg | at most 10 | met on the schematic |
| supply_current | 28.9972 mA | at most 35 | met on the schematic |
| vce_max | 1.27075 V | at most 1.6 | met on the schematic |
| pole_q | 0.383033  | at most 0.7 | met on the schematic |
| kick | 0.473876 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.450853 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.09954 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.26308 V | at most 1.6 | met on the schematic |
| pole_quadrature | -91.4099 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_hot_low: p1_dbm=-56.872, p3_dbm=-49.427, f1_dbc=57.642, f3_dbc=50.198, quad_err_deg=4.5045, quad_signed_deg=-4.5045, lo_mv=320.55, irf_min_ma=0.39201, irf_bias_ma=2.4036, tank_swing_v=0.34398, vce_max_v=1.0992, quad_vbc_max_v=0.55315, icc_ma=28.997, p2f0_dbm=0.77068
band ff_hot_low: p2f0_min_dbm=0.45085, p2f0_var_db=0.31983, f3_min_dbc=49.127, quad_err_max_deg=7.5081, vce_max_v=1.0995, quad_vbc_max_v=0.55315
pole ff_hot_low: q=0.38303, f90_ghz=9.6786, phase_10g_deg=-91.41, phase_fin_deg=-91.41
kick ff_hot_low: settle_ns=0.47388, supply_settle_ns=1.1143
dcop ff_hot_low: lo_base_v=3.1326, quad_base_v=2.4354, quad_emitter_v=1.7104, rf_base_v=1.5133, rf_emitter_v=0.84125, tail_v=0.82841, tank_centre_v=2.378, outbuf_emitter_v=1.5653, vbrf_v=1.5182, rf_vbe_v=0.67203, quad_vbe_v=0.725, lo_vbe_v=0.69452, idle_ma=28.992
dac ff_hot_low: trim_range_mv=5.5766, trim_step_max_mv=0.36077, trim_step_min_mv=0.35885, carry_step_mv=0.35987, offset_mv=0.00036867
```

## ss_passives_fast

ss MOS, 3.135 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_passives_fast --samples 0 --out build/crossings/ss_passives_fast -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.51194 dBm | at least -4 | met on the schematic |
| function | 1.51194 dBm | at least -4 | met on the schematic |
| f3_suppression | 47.0442 dBc | at least 30 | met on the schematic |
| p2f0 | 1.37588 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.136067 dB | at most 2 | met on the schematic |
| quadrature_error | 6.33137 deg | at most 10 | met on the schematic |
| supply_current | 26.7907 mA | at most 35 | met on the schematic |
| vce_max | 1.27369 V | at most 1.6 | met on the schematic |
| pole_q | 0.242885  | at most 0.7 | met on the schematic |
| kick | 0.389461 ns | at most 1 | met on the schematic |
| p2f0_stretch | 1.37588 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.26483 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.26483 V | at most 1.6 | met on the schematic |
| pole_quadrature | -88.8464 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ss_passives_fast: p1_dbm=-55.089, p3_dbm=-46.098, f1_dbc=56.601, f3_dbc=47.61, quad_err_deg=4.391, quad_signed_deg=-4.391, lo_mv=333.38, irf_min_ma=0.24743, irf_bias_ma=2.4668, tank_swing_v=0.40186, vce_max_v=1.2628, quad_vbc_max_v=0.6193, icc_ma=26.791, p2f0_dbm=1.5119
band ss_passives_fast: p2f0_min_dbm=1.3759, p2f0_var_db=0.13607, f3_min_dbc=47.044, quad_err_max_deg=6.3314, vce_max_v=1.2648, quad_vbc_max_v=0.62285
pole ss_passives_fast: q=0.24288, f90_ghz=10.416, phase_10g_deg=-88.846, phase_fin_deg=-88.846
kick ss_passives_fast: settle_ns=0.38946, supply_settle_ns=1.1062
dcop ss_passives_fast: lo_base_v=3.1343, quad_base_v=2.278, quad_emitter_v=1.4023, rf_base_v=1.3899, rf_emitter_v=0.54629, tail_v=0.53311, tank_centre_v=2.2386, outbuf_emitter_v=1.3007, vbrf_v=1.3915, rf_vbe_v=0.84358, quad_vbe_v=0.87568, lo_vbe_v=0.8537, idle_ma=26.78
dac ss_passives_fast: trim_range_mv=5.5708, trim_step_max_mv=0.35974, trim_step_min_mv=0.35917, carry_step_mv=0.35938, offset_mv=0.00030318
```

## ff_passives_slow

ff MOS, 3.465 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_passives_slow --samples 0 --out build/crossings/ff_passives_slow -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.97849 dBm | at least -4 | met on the schematic |
| function | 1.97849 dBm | at least -4 | met on the schematic |
| f3_suppression | 54.3534 dBc | at least 30 | met on the schematic |
| p2f0 | 1.07157 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.29055 dB | at most 2 | met on the schematic |
| quadrature_error | 7.35172 deg | at most 10 | met on the schematic |
| supply_current | 23.6575 mA | at most 35 | met on the schematic |
| vce_max | 1.24136 V | at most 1.6 | met on the schematic |
| pole_q | 0.475294  | at most 0.7 | met on the schematic |
| kick | 0.605443 ns | at most 1 | met on the schematic |
| p2f0_stretch | 1.07157 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.12503 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.24458 V | at most 1.6 | met on the schematic |
| pole_quadrature | -96.8949 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_passives_slow: p1_dbm=-56.42, p3_dbm=-53.837, f1_dbc=58.399, f3_dbc=55.816, quad_err_deg=4.0552, quad_signed_deg=4.0552, lo_mv=331.2, irf_min_ma=0.096883, irf_bias_ma=1.9678, tank_swing_v=0.38613, vce_max_v=1.1245, quad_vbc_max_v=0.59633, icc_ma=23.657, p2f0_dbm=1.9785
band ff_passives_slow: p2f0_min_dbm=1.0716, p2f0_var_db=1.2906, f3_min_dbc=54.353, quad_err_max_deg=7.3517, vce_max_v=1.125, quad_vbc_max_v=0.59633
pole ff_passives_slow: q=0.47529, f90_ghz=8.7725, phase_10g_deg=-96.895, phase_fin_deg=-96.895
kick ff_passives_slow: settle_ns=0.60544, supply_settle_ns=0.58824
dcop ff_passives_slow: lo_base_v=3.4573, quad_base_v=2.7468, quad_emitter_v=2.008, rf_base_v=1.7905, rf_emitter_v=1.1061, tail_v=1.0955, tank_centre_v=2.6903, outbuf_emitter_v=1.8615, vbrf_v=1.8068, rf_vbe_v=0.68447, quad_vbe_v=0.73885, lo_vbe_v=0.70706, idle_ma=23.632
dac ff_passives_slow: trim_range_mv=5.3501, trim_step_max_mv=0.34683, trim_step_min_mv=0.34372, carry_step_mv=0.34506, offset_mv=0.00031009
```
