# Crossings

Each block's short bench at the crossings of the supply, temperature and process ranges, with every row judged by signoff sim at that corner. The runs use whatever netlist the models configuration names for each cell (the extracted core once it is drawn), so signoff's 'on the schematic' speaks of the bias, level shifter and buffer, which stay schematic. Made by `make crossings` (benches/crossings.py), which writes this file; a failed run or a missed row is listed as it came out.

## ss_hot

ss MOS, 3.135 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_hot --samples 0 --out build/crossings/ss_hot -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.54847 dBm | at least -4 | met on the schematic |
| function | 1.54847 dBm | at least -4 | met on the schematic |
| f3_suppression | 51.3969 dBc | at least 30 | met on the schematic |
| p2f0 | 0.431684 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.57981 dB | at most 2 | met on the schematic |
| quadrature_error | 7.95903 deg | at most 10 | met on the schematic |
| supply_current | 23.7538 mA | at most 35 | met on the schematic |
| vce_max | 1.21751 V | at most 1.6 | met on the schematic |
| pole_q | 0.401832  | at most 0.7 | met on the schematic |
| kick | 0.596124 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.431684 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.11594 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.22112 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.79781 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.95903 deg | at most 10 | met on the schematic |
| pole_quadrature | -95.4751 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ss_hot: p1_dbm=-69.589, p3_dbm=-51.671, f1_dbc=71.137, f3_dbc=53.22, quad_err_deg=4.9222, quad_signed_deg=4.9222, quad_pin_deg=0.96107, quad_pin_signed_deg=0.96107, lo_mv=336.56, irf_min_ma=0.13629, irf_bias_ma=1.9617, tank_swing_v=0.37539, quad_vbc_max_v=0.58675, icc_ma=23.754, vce_max_v=1.1147, p2f0_dbm=1.5485
band ss_hot: p2f0_min_dbm=0.43168, p2f0_var_db=1.5798, f3_min_dbc=51.397, quad_err_max_deg=7.959, quad_pin_max_deg=3.6061, vce_max_v=1.1159, quad_vbc_max_v=0.58675
pole ss_hot: q=0.40183, f90_ghz=8.8354, phase_10g_deg=-95.475, phase_fin_deg=-95.475
kick ss_hot: settle_ns=0.59612, supply_settle_ns=0.58493
dcop ss_hot: lo_base_v=3.1274, quad_base_v=2.4174, quad_emitter_v=1.6787, rf_base_v=1.4886, rf_emitter_v=0.80423, tail_v=0.79186, tank_centre_v=2.3605, outbuf_emitter_v=1.5327, vbrf_v=1.5049, rf_vbe_v=0.68439, quad_vbe_v=0.73873, lo_vbe_v=0.70659, idle_ma=23.738
dac ss_hot: trim_range_mv=5.3383, trim_step_max_mv=0.35099, trim_step_min_mv=0.33767, carry_step_mv=0.34454, offset_mv=0.00016415
```

## ff_cold

ff MOS, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_cold --samples 0 --out build/crossings/ff_cold -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.223763 dBm | at least -4 | met on the schematic |
| function | 0.223763 dBm | at least -4 | met on the schematic |
| f3_suppression | 48.5733 dBc | at least 30 | met on the schematic |
| p2f0 | -0.0431799 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.266943 dB | at most 2 | met on the schematic |
| quadrature_error | 6.84308 deg | at most 10 | met on the schematic |
| supply_current | 27.4708 mA | at most 35 | met on the schematic |
| vce_max | 1.27893 V | at most 1.6 | met on the schematic |
| pole_q | 0.155248  | at most 0.7 | met on the schematic |
| kick | 0.406174 ns | at most 1 | met on the schematic |
| p2f0_stretch | -0.0431799 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.27893 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.27893 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.84308 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.93382 deg | at most 10 | met on the schematic |
| pole_quadrature | -87.4926 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_cold: p1_dbm=-63.985, p3_dbm=-50.314, f1_dbc=64.209, f3_dbc=50.538, quad_err_deg=5.7923, quad_signed_deg=-5.7923, quad_pin_deg=7.6893, quad_pin_signed_deg=-7.6893, lo_mv=337.68, irf_min_ma=0.30176, irf_bias_ma=2.4744, tank_swing_v=0.3523, quad_vbc_max_v=0.58146, icc_ma=27.471, vce_max_v=1.2789, p2f0_dbm=0.22376
band ff_cold: p2f0_min_dbm=-0.04318, p2f0_var_db=0.26694, f3_min_dbc=48.573, quad_err_max_deg=6.8431, quad_pin_max_deg=9.1898, vce_max_v=1.2789, quad_vbc_max_v=0.58802
pole ff_cold: q=0.15525, f90_ghz=11.303, phase_10g_deg=-87.493, phase_fin_deg=-87.493
kick ff_cold: settle_ns=0.40617, supply_settle_ns=1.1264
dcop ff_cold: lo_base_v=3.4643, quad_base_v=2.608, quad_emitter_v=1.7322, rf_base_v=1.7114, rf_emitter_v=0.86775, tail_v=0.8522, tank_centre_v=2.5685, outbuf_emitter_v=1.6303, vbrf_v=1.713, rf_vbe_v=0.84363, quad_vbe_v=0.87576, lo_vbe_v=0.85375, idle_ma=27.459
dac ff_cold: trim_range_mv=5.5956, trim_step_max_mv=0.36542, trim_step_min_mv=0.35188, carry_step_mv=0.3611, offset_mv=0.00010892
```

## ff_hot_low

ff MOS, 3.135 V, 125 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | -0.285387 dBm | at least -4 | met on the schematic |
| function | -0.285387 dBm | at least -4 | met on the schematic |
| f3_suppression | 49.5094 dBc | at least 30 | met on the schematic |
| p2f0 | -0.59957 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.314183 dB | at most 2 | met on the schematic |
| quadrature_error | 7.93382 deg | at most 10 | met on the schematic |
| supply_current | 29.465 mA | at most 35 | met on the schematic |
| vce_max | 1.27893 V | at most 1.6 | met on the schematic |
| pole_q | 0.305013  | at most 0.7 | met on the schematic |
| kick | 0.474123 ns | at most 1 | met on the schematic |
| p2f0_stretch | -0.59957 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.11259 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.27085 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.84308 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.93382 deg | at most 10 | met on the schematic |
| pole_quadrature | -90.0096 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_hot_low: p1_dbm=-62.904, p3_dbm=-51.818, f1_dbc=62.618, f3_dbc=51.532, quad_err_deg=5.7621, quad_signed_deg=-5.7621, quad_pin_deg=7.5262, quad_pin_signed_deg=-7.5262, lo_mv=325.48, irf_min_ma=0.47385, irf_bias_ma=2.4029, tank_swing_v=0.31233, quad_vbc_max_v=0.52872, icc_ma=29.465, vce_max_v=1.1123, p2f0_dbm=-0.28539
band ff_hot_low: p2f0_min_dbm=-0.59957, p2f0_var_db=0.31418, f3_min_dbc=49.509, quad_err_max_deg=7.9338, quad_pin_max_deg=9.9154, vce_max_v=1.1126, quad_vbc_max_v=0.52872
pole ff_hot_low: q=0.30501, f90_ghz=9.9973, phase_10g_deg=-90.01, phase_fin_deg=-90.01
kick ff_hot_low: settle_ns=0.47412, supply_settle_ns=1.1426
dcop ff_hot_low: lo_base_v=3.1326, quad_base_v=2.4353, quad_emitter_v=1.7103, rf_base_v=1.51, rf_emitter_v=0.83795, tail_v=0.82284, tank_centre_v=2.378, outbuf_emitter_v=1.5652, vbrf_v=1.5149, rf_vbe_v=0.67203, quad_vbe_v=0.725, lo_vbe_v=0.69454, idle_ma=29.462
dac ff_hot_low: trim_range_mv=5.5782, trim_step_max_mv=0.36862, trim_step_min_mv=0.35066, carry_step_mv=0.36016, offset_mv=0.00019787
```

## ss_passives_fast

ss MOS, 3.135 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_passives_fast --samples 0 --out build/crossings/ss_passives_fast -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.191766 dBm | at least -4 | met on the schematic |
| function | 0.191766 dBm | at least -4 | met on the schematic |
| f3_suppression | 48.5416 dBc | at least 30 | met on the schematic |
| p2f0 | -0.0556826 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.247449 dB | at most 2 | met on the schematic |
| quadrature_error | 6.7813 deg | at most 10 | met on the schematic |
| supply_current | 27.3928 mA | at most 35 | met on the schematic |
| vce_max | 1.28069 V | at most 1.6 | met on the schematic |
| pole_q | 0.155972  | at most 0.7 | met on the schematic |
| kick | 0.409658 ns | at most 1 | met on the schematic |
| p2f0_stretch | -0.0556826 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.27272 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.27272 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.85186 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.96617 deg | at most 10 | met on the schematic |
| pole_quadrature | -87.5477 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ss_passives_fast: p1_dbm=-64.328, p3_dbm=-50.438, f1_dbc=64.52, f3_dbc=50.629, quad_err_deg=5.7398, quad_signed_deg=-5.7398, quad_pin_deg=7.6392, quad_pin_signed_deg=-7.6392, lo_mv=337.61, irf_min_ma=0.29895, irf_bias_ma=2.4673, tank_swing_v=0.35287, quad_vbc_max_v=0.58079, icc_ma=27.393, vce_max_v=1.2727, p2f0_dbm=0.19177
band ss_passives_fast: p2f0_min_dbm=-0.055683, p2f0_var_db=0.24745, f3_min_dbc=48.542, quad_err_max_deg=6.7813, quad_pin_max_deg=9.1495, vce_max_v=1.2727, quad_vbc_max_v=0.58595
pole ss_passives_fast: q=0.15597, f90_ghz=11.262, phase_10g_deg=-87.548, phase_fin_deg=-87.548
kick ss_passives_fast: settle_ns=0.40966, supply_settle_ns=1.1339
dcop ss_passives_fast: lo_base_v=3.1343, quad_base_v=2.278, quad_emitter_v=1.4023, rf_base_v=1.3877, rf_emitter_v=0.54416, tail_v=0.52866, tank_centre_v=2.2386, outbuf_emitter_v=1.3006, vbrf_v=1.3893, rf_vbe_v=0.84357, quad_vbe_v=0.87568, lo_vbe_v=0.8537, idle_ma=27.387
dac ss_passives_fast: trim_range_mv=5.5764, trim_step_max_mv=0.36446, trim_step_min_mv=0.35075, carry_step_mv=0.35983, offset_mv=6.3591e-05
```

## ff_passives_slow

ff MOS, 3.465 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_passives_slow --samples 0 --out build/crossings/ff_passives_slow -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.66781 dBm | at least -4 | met on the schematic |
| function | 1.66781 dBm | at least -4 | met on the schematic |
| f3_suppression | 51.4682 dBc | at least 30 | met on the schematic |
| p2f0 | 0.564341 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.54046 dB | at most 2 | met on the schematic |
| quadrature_error | 7.78461 deg | at most 10 | met on the schematic |
| supply_current | 24.0315 mA | at most 35 | met on the schematic |
| vce_max | 1.21561 V | at most 1.6 | met on the schematic |
| pole_q | 0.400441  | at most 0.7 | met on the schematic |
| kick | 0.592607 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.564341 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.12897 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.22808 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.82155 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 8.00268 deg | at most 10 | met on the schematic |
| pole_quadrature | -95.3247 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_passives_slow: p1_dbm=-73.518, p3_dbm=-51.554, f1_dbc=75.186, f3_dbc=53.222, quad_err_deg=4.7466, quad_signed_deg=4.7466, quad_pin_deg=0.84649, quad_pin_signed_deg=0.84649, lo_mv=336.98, irf_min_ma=0.14104, irf_bias_ma=1.9672, tank_swing_v=0.37728, quad_vbc_max_v=0.58823, icc_ma=24.032, vce_max_v=1.1277, p2f0_dbm=1.6678
band ff_passives_slow: p2f0_min_dbm=0.56434, p2f0_var_db=1.5405, f3_min_dbc=51.468, quad_err_max_deg=7.7846, quad_pin_max_deg=3.4899, vce_max_v=1.129, quad_vbc_max_v=0.58823
pole ff_passives_slow: q=0.40044, f90_ghz=8.8606, phase_10g_deg=-95.325, phase_fin_deg=-95.325
kick ff_passives_slow: settle_ns=0.59261, supply_settle_ns=0.58239
dcop ff_passives_slow: lo_base_v=3.4573, quad_base_v=2.7468, quad_emitter_v=2.008, rf_base_v=1.8058, rf_emitter_v=1.1213, tail_v=1.1089, tank_centre_v=2.6903, outbuf_emitter_v=1.8614, vbrf_v=1.8221, rf_vbe_v=0.68449, quad_vbe_v=0.73885, lo_vbe_v=0.70707, idle_ma=24.01
dac ff_passives_slow: trim_range_mv=5.3523, trim_step_max_mv=0.35436, trim_step_min_mv=0.33552, carry_step_mv=0.34542, offset_mv=0.00013106
```
