# Crossings

Each block's short bench at the crossings of the supply, temperature and process ranges, with every row judged by signoff sim at that corner. The runs use whatever netlist the models configuration names for each cell (the extracted core once it is drawn), so signoff's 'on the schematic' speaks of the bias, level shifter and buffer, which stay schematic. Made by `make crossings` (benches/crossings.py), which writes this file; a failed run or a missed row is listed as it came out.

## ss_hot

ss MOS, 3.135 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_hot --samples 0 --out build/crossings/ss_hot -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.55135 dBm | at least -4 | met on the schematic |
| function | 1.55135 dBm | at least -4 | met on the schematic |
| f3_suppression | 51.3994 dBc | at least 30 | met on the schematic |
| p2f0 | 0.433983 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.58075 dB | at most 2 | met on the schematic |
| quadrature_error | 7.97 deg | at most 10 | met on the schematic |
| supply_current | 23.6897 mA | at most 35 | met on the schematic |
| vce_max | 1.21768 V | at most 1.6 | met on the schematic |
| pole_q | 0.401946  | at most 0.7 | met on the schematic |
| kick | 0.596249 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.433983 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.11712 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.2212 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.79208 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.97 deg | at most 10 | met on the schematic |
| pole_quadrature | -95.477 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ss_hot: p1_dbm=-69.626, p3_dbm=-51.668, f1_dbc=71.177, f3_dbc=53.219, quad_err_deg=4.9314, quad_signed_deg=4.9314, quad_pin_deg=0.96993, quad_pin_signed_deg=0.96993, lo_mv=336.58, irf_min_ma=0.13629, irf_bias_ma=1.9615, tank_swing_v=0.3754, quad_vbc_max_v=0.58674, icc_ma=23.69, vce_max_v=1.1159, p2f0_dbm=1.5514
band ss_hot: p2f0_min_dbm=0.43398, p2f0_var_db=1.5808, f3_min_dbc=51.399, quad_err_max_deg=7.97, quad_pin_max_deg=3.6161, vce_max_v=1.1171, quad_vbc_max_v=0.58674
pole ss_hot: q=0.40195, f90_ghz=8.8354, phase_10g_deg=-95.477, phase_fin_deg=-95.477
kick ss_hot: settle_ns=0.59625, supply_settle_ns=0.58487
dcop ss_hot: lo_base_v=3.1274, quad_base_v=2.4173, quad_emitter_v=1.6786, rf_base_v=1.4874, rf_emitter_v=0.80307, tail_v=0.79071, tank_centre_v=2.3605, outbuf_emitter_v=1.5326, vbrf_v=1.5037, rf_vbe_v=0.68437, quad_vbe_v=0.73871, lo_vbe_v=0.70664, idle_ma=23.672
dac ss_hot: trim_range_mv=5.3444, trim_step_max_mv=0.35138, trim_step_min_mv=0.33807, carry_step_mv=0.34494, offset_mv=0.00016483
```

## ff_cold

ff MOS, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_cold --samples 0 --out build/crossings/ff_cold -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.222759 dBm | at least -4 | met on the schematic |
| function | 0.222759 dBm | at least -4 | met on the schematic |
| f3_suppression | 48.584 dBc | at least 30 | met on the schematic |
| p2f0 | -0.0441048 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.266864 dB | at most 2 | met on the schematic |
| quadrature_error | 6.85009 deg | at most 10 | met on the schematic |
| supply_current | 27.3436 mA | at most 35 | met on the schematic |
| vce_max | 1.27892 V | at most 1.6 | met on the schematic |
| pole_q | 0.155243  | at most 0.7 | met on the schematic |
| kick | 0.406176 ns | at most 1 | met on the schematic |
| p2f0_stretch | -0.0441048 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.27892 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.27892 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.85009 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.93937 deg | at most 10 | met on the schematic |
| pole_quadrature | -87.4925 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_cold: p1_dbm=-63.981, p3_dbm=-50.325, f1_dbc=64.204, f3_dbc=50.548, quad_err_deg=5.7996, quad_signed_deg=-5.7996, quad_pin_deg=7.6929, quad_pin_signed_deg=-7.6929, lo_mv=337.68, irf_min_ma=0.30219, irf_bias_ma=2.4753, tank_swing_v=0.35231, quad_vbc_max_v=0.58151, icc_ma=27.344, vce_max_v=1.2789, p2f0_dbm=0.22276
band ff_cold: p2f0_min_dbm=-0.044105, p2f0_var_db=0.26686, f3_min_dbc=48.584, quad_err_max_deg=6.8501, quad_pin_max_deg=9.1933, vce_max_v=1.2789, quad_vbc_max_v=0.58805
pole ff_cold: q=0.15524, f90_ghz=11.303, phase_10g_deg=-87.493, phase_fin_deg=-87.493
kick ff_cold: settle_ns=0.40618, supply_settle_ns=1.1262
dcop ff_cold: lo_base_v=3.4643, quad_base_v=2.608, quad_emitter_v=1.7322, rf_base_v=1.7117, rf_emitter_v=0.86803, tail_v=0.85248, tank_centre_v=2.5685, outbuf_emitter_v=1.6303, vbrf_v=1.7133, rf_vbe_v=0.84363, quad_vbe_v=0.87576, lo_vbe_v=0.85374, idle_ma=27.33
dac ff_cold: trim_range_mv=5.5942, trim_step_max_mv=0.36533, trim_step_min_mv=0.3518, carry_step_mv=0.36101, offset_mv=0.00010892
```

## ff_hot_low

ff MOS, 3.135 V, 125 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | -0.286187 dBm | at least -4 | met on the schematic |
| function | -0.286187 dBm | at least -4 | met on the schematic |
| f3_suppression | 49.5141 dBc | at least 30 | met on the schematic |
| p2f0 | -0.600321 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.314134 dB | at most 2 | met on the schematic |
| quadrature_error | 7.93937 deg | at most 10 | met on the schematic |
| supply_current | 29.3482 mA | at most 35 | met on the schematic |
| vce_max | 1.27892 V | at most 1.6 | met on the schematic |
| pole_q | 0.305001  | at most 0.7 | met on the schematic |
| kick | 0.474099 ns | at most 1 | met on the schematic |
| p2f0_stretch | -0.600321 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.11232 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.27083 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.85009 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.93937 deg | at most 10 | met on the schematic |
| pole_quadrature | -90.0095 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_hot_low: p1_dbm=-62.888, p3_dbm=-51.823, f1_dbc=62.602, f3_dbc=51.537, quad_err_deg=5.7678, quad_signed_deg=-5.7678, quad_pin_deg=7.5298, quad_pin_signed_deg=-7.5298, lo_mv=325.48, irf_min_ma=0.47426, irf_bias_ma=2.4035, tank_swing_v=0.31232, quad_vbc_max_v=0.52874, icc_ma=29.348, vce_max_v=1.112, p2f0_dbm=-0.28619
band ff_hot_low: p2f0_min_dbm=-0.60032, p2f0_var_db=0.31413, f3_min_dbc=49.514, quad_err_max_deg=7.9394, quad_pin_max_deg=9.9187, vce_max_v=1.1123, quad_vbc_max_v=0.52874
pole ff_hot_low: q=0.305, f90_ghz=9.9973, phase_10g_deg=-90.01, phase_fin_deg=-90.01
kick ff_hot_low: settle_ns=0.4741, supply_settle_ns=1.1427
dcop ff_hot_low: lo_base_v=3.1326, quad_base_v=2.4354, quad_emitter_v=1.7104, rf_base_v=1.5103, rf_emitter_v=0.83828, tail_v=0.82316, tank_centre_v=2.378, outbuf_emitter_v=1.5652, vbrf_v=1.5152, rf_vbe_v=0.67203, quad_vbe_v=0.725, lo_vbe_v=0.69452, idle_ma=29.344
dac ff_hot_low: trim_range_mv=5.5765, trim_step_max_mv=0.36852, trim_step_min_mv=0.35055, carry_step_mv=0.36005, offset_mv=0.00019778
```

## ss_passives_fast

ss MOS, 3.135 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_passives_fast --samples 0 --out build/crossings/ss_passives_fast -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.191399 dBm | at least -4 | met on the schematic |
| function | 0.191399 dBm | at least -4 | met on the schematic |
| f3_suppression | 48.5501 dBc | at least 30 | met on the schematic |
| p2f0 | -0.0561518 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.247551 dB | at most 2 | met on the schematic |
| quadrature_error | 6.78697 deg | at most 10 | met on the schematic |
| supply_current | 27.2769 mA | at most 35 | met on the schematic |
| vce_max | 1.28076 V | at most 1.6 | met on the schematic |
| pole_q | 0.15597  | at most 0.7 | met on the schematic |
| kick | 0.409674 ns | at most 1 | met on the schematic |
| p2f0_stretch | -0.0561518 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.27277 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.27277 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.85463 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.95938 deg | at most 10 | met on the schematic |
| pole_quadrature | -87.5476 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ss_passives_fast: p1_dbm=-64.321, p3_dbm=-50.446, f1_dbc=64.512, f3_dbc=50.637, quad_err_deg=5.7454, quad_signed_deg=-5.7454, quad_pin_deg=7.6419, quad_pin_signed_deg=-7.6419, lo_mv=337.61, irf_min_ma=0.29931, irf_bias_ma=2.4681, tank_swing_v=0.35286, quad_vbc_max_v=0.58083, icc_ma=27.277, vce_max_v=1.2728, p2f0_dbm=0.1914
band ss_passives_fast: p2f0_min_dbm=-0.056152, p2f0_var_db=0.24755, f3_min_dbc=48.55, quad_err_max_deg=6.787, quad_pin_max_deg=9.1521, vce_max_v=1.2728, quad_vbc_max_v=0.58598
pole ss_passives_fast: q=0.15597, f90_ghz=11.262, phase_10g_deg=-87.548, phase_fin_deg=-87.548
kick ss_passives_fast: settle_ns=0.40967, supply_settle_ns=1.1337
dcop ss_passives_fast: lo_base_v=3.1343, quad_base_v=2.278, quad_emitter_v=1.4023, rf_base_v=1.3878, rf_emitter_v=0.54418, tail_v=0.52868, tank_centre_v=2.2386, outbuf_emitter_v=1.3006, vbrf_v=1.3893, rf_vbe_v=0.84357, quad_vbe_v=0.87568, lo_vbe_v=0.8537, idle_ma=27.269
dac ss_passives_fast: trim_range_mv=5.5763, trim_step_max_mv=0.36445, trim_step_min_mv=0.35074, carry_step_mv=0.35983, offset_mv=6.3602e-05
```

## ff_passives_slow

ff MOS, 3.465 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_passives_slow --samples 0 --out build/crossings/ff_passives_slow -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.66827 dBm | at least -4 | met on the schematic |
| function | 1.66827 dBm | at least -4 | met on the schematic |
| f3_suppression | 51.4721 dBc | at least 30 | met on the schematic |
| p2f0 | 0.564614 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.54082 dB | at most 2 | met on the schematic |
| quadrature_error | 7.77797 deg | at most 10 | met on the schematic |
| supply_current | 23.948 mA | at most 35 | met on the schematic |
| vce_max | 1.21562 V | at most 1.6 | met on the schematic |
| pole_q | 0.400433  | at most 0.7 | met on the schematic |
| kick | 0.592609 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.564614 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.12936 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.22809 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.81013 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.99475 deg | at most 10 | met on the schematic |
| pole_quadrature | -95.3241 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_passives_slow: p1_dbm=-73.541, p3_dbm=-51.558, f1_dbc=75.209, f3_dbc=53.226, quad_err_deg=4.7396, quad_signed_deg=4.7396, quad_pin_deg=0.84306, quad_pin_signed_deg=0.84306, lo_mv=336.99, irf_min_ma=0.1413, irf_bias_ma=1.9678, tank_swing_v=0.37728, quad_vbc_max_v=0.58824, icc_ma=23.948, vce_max_v=1.1281, p2f0_dbm=1.6683
band ff_passives_slow: p2f0_min_dbm=0.56461, p2f0_var_db=1.5408, f3_min_dbc=51.472, quad_err_max_deg=7.778, quad_pin_max_deg=3.4865, vce_max_v=1.1294, quad_vbc_max_v=0.58824
pole ff_passives_slow: q=0.40043, f90_ghz=8.8607, phase_10g_deg=-95.324, phase_fin_deg=-95.324
kick ff_passives_slow: settle_ns=0.59261, supply_settle_ns=0.5818
dcop ff_passives_slow: lo_base_v=3.4573, quad_base_v=2.7468, quad_emitter_v=2.0079, rf_base_v=1.8055, rf_emitter_v=1.121, tail_v=1.1086, tank_centre_v=2.6903, outbuf_emitter_v=1.8614, vbrf_v=1.8218, rf_vbe_v=0.68449, quad_vbe_v=0.73885, lo_vbe_v=0.70709, idle_ma=23.925
dac ff_passives_slow: trim_range_mv=5.3539, trim_step_max_mv=0.35446, trim_step_min_mv=0.33562, carry_step_mv=0.34552, offset_mv=0.00013127
```
