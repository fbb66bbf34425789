# Crossings

Each block's short bench at the crossings of the supply, temperature and process ranges, with every row judged by signoff sim at that corner. The runs use whatever netlist the models configuration names for each cell (the extracted core once it is drawn), so signoff's 'on the schematic' speaks of the bias, level shifter and buffer, which stay schematic. Made by `make crossings` (benches/crossings.py), which writes this file; a failed run or a missed row is listed as it came out.

## ss_hot

ss MOS, 3.135 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_hot --samples 0 --out build/crossings/ss_hot -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | -1.25669 dBm | at least -4 | met on the schematic |
| function | -1.25669 dBm | at least -4 | met on the schematic |
| f3_suppression | 61.0667 dBc | at least 30 | met on the schematic |
| p2f0 | -2.28702 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.85137 dB | at most 2 | met on the schematic |
| quadrature_error | 9.6772 deg | at most 10 | met on the schematic |
| supply_current | 23.307 mA | at most 35 | met on the schematic |
| vce_max | 1.5488 V | at most 1.6 | met on the schematic |
| pole_q | 0.617569  | at most 0.7 | met on the schematic |
| kick | 0.505859 ns | at most 1 | met on the schematic |
| p2f0_stretch | -2.28702 dBm | at least -1 | missed on the schematic |

Figures as printed:

```
top ss_hot: p1_dbm=-57.776, p3_dbm=-63.751, f1_dbc=56.52, f3_dbc=62.494, quad_err_deg=4.8787, lo_mv=349.55, irf_min_ma=0.14621, irf_bias_ma=1.962, tank_swing_v=0.30044, vce_max_v=1.328, icc_ma=23.307, p2f0_dbm=-1.2567
band ss_hot: p2f0_min_dbm=-2.287, p2f0_var_db=1.8514, f3_min_dbc=61.067, quad_err_max_deg=9.6772
pole ss_hot: q=0.61757, f90_ghz=8.3416, phase_10g_deg=-102.57
kick ss_hot: settle_ns=0.50586, supply_settle_ns=1.2034
dcop ss_hot: lo_base_v=3.1272, quad_base_v=2.3881, quad_emitter_v=1.6492, rf_base_v=1.4986, rf_emitter_v=0.84013, tail_v=0.83295, tank_centre_v=2.2906, outbuf_emitter_v=1.4619, vbrf_v=1.515, rf_vbe_v=0.6585, quad_vbe_v=0.73887, lo_vbe_v=0.73567, idle_ma=23.291
dac ss_hot: trim_range_mv=5.4145, trim_step_max_mv=0.35095, trim_step_min_mv=0.34793, carry_step_mv=0.34932, offset_mv=0.00052606
```

## ff_cold

ff MOS, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_cold --samples 0 --out build/crossings/ff_cold -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.446846 dBm | at least -4 | met on the schematic |
| function | 0.446846 dBm | at least -4 | met on the schematic |
| f3_suppression | 51.848 dBc | at least 30 | met on the schematic |
| p2f0 | 0.0427003 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.556358 dB | at most 2 | met on the schematic |
| quadrature_error | 8.03952 deg | at most 10 | met on the schematic |
| supply_current | 26.8648 mA | at most 35 | met on the schematic |
| vce_max | 1.57687 V | at most 1.6 | met on the schematic |
| pole_q | 0.351039  | at most 0.7 | met on the schematic |
| kick | 0.338581 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.0427003 dBm | at least -1 | met on the schematic |

Figures as printed:

```
top ff_cold: p1_dbm=-55.945, p3_dbm=-52.414, f1_dbc=56.392, f3_dbc=52.861, quad_err_deg=4.5626, lo_mv=345.48, irf_min_ma=0.2797, irf_bias_ma=2.4735, tank_swing_v=0.37681, vce_max_v=1.5769, icc_ma=26.865, p2f0_dbm=0.44685
band ff_cold: p2f0_min_dbm=0.0427, p2f0_var_db=0.55636, f3_min_dbc=51.848, quad_err_max_deg=8.0395
pole ff_cold: q=0.35104, f90_ghz=9.6907, phase_10g_deg=-91.242
kick ff_cold: settle_ns=0.33858, supply_settle_ns=1.6162
dcop ff_cold: lo_base_v=3.4643, quad_base_v=2.591, quad_emitter_v=1.7154, rf_base_v=1.7379, rf_emitter_v=0.90918, tail_v=0.90016, tank_centre_v=2.6, outbuf_emitter_v=1.6608, vbrf_v=1.7395, rf_vbe_v=0.82869, quad_vbe_v=0.87564, lo_vbe_v=0.87066, idle_ma=26.837
dac ff_cold: trim_range_mv=5.6456, trim_step_max_mv=0.36457, trim_step_min_mv=0.36397, carry_step_mv=0.36412, offset_mv=0.0005794
```

## ff_hot_low

ff MOS, 3.135 V, 125 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low -j 4`

signoff sim exited 1 with 11 rows read. Its last lines:

```
row p2f0_flatness, met on the schematic: 0.886104 dB (at most 2) at ff_hot_low
row quadrature_error, missed on the schematic: 10.2969 deg (at most 10) at ff_hot_low
row supply_current, met on the schematic: 28.9059 mA (at most 35) at ff_hot_low
row vce_max, met on the schematic: 1.57687 V (at most 1.6) at ff_hot_low temp=-40 vdd=3.465; 2 values from 1.2976 to 1.5769
row pole_q, met on the schematic: 0.515137 (at most 0.7) at ff_hot_low
row kick, met on the schematic: 0.417439 ns (at most 1) at ff_hot_low
row p2f0_stretch, missed on the schematic: -2.20954 dBm (at least -1) at ff_hot_low
Not a sign-off. Schematic of bias, loshift, outbuf; runs in build/crossings/ff_hot_low/spec
```

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | -1.62013 dBm | at least -4 | met on the schematic |
| function | -1.62013 dBm | at least -4 | met on the schematic |
| f3_suppression | 54.6447 dBc | at least 30 | met on the schematic |
| p2f0 | -2.20954 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.886104 dB | at most 2 | met on the schematic |
| quadrature_error | 10.2969 deg | at most 10 | missed on the schematic |
| supply_current | 28.9059 mA | at most 35 | met on the schematic |
| vce_max | 1.57687 V | at most 1.6 | met on the schematic |
| pole_q | 0.515137  | at most 0.7 | met on the schematic |
| kick | 0.417439 ns | at most 1 | met on the schematic |
| p2f0_stretch | -2.20954 dBm | at least -1 | missed on the schematic |

Figures as printed:

```
top ff_hot_low: p1_dbm=-56.606, p3_dbm=-57.428, f1_dbc=54.986, f3_dbc=55.808, quad_err_deg=5.8977, lo_mv=333.24, irf_min_ma=0.37349, irf_bias_ma=2.4035, tank_swing_v=0.29133, vce_max_v=1.2972, icc_ma=28.906, p2f0_dbm=-1.6201
band ff_hot_low: p2f0_min_dbm=-2.2095, p2f0_var_db=0.8861, f3_min_dbc=54.645, quad_err_max_deg=10.297
pole ff_hot_low: q=0.51514, f90_ghz=9.322, phase_10g_deg=-94.075
kick ff_hot_low: settle_ns=0.41744, supply_settle_ns=1.6206
dcop ff_hot_low: lo_base_v=3.1325, quad_base_v=2.4071, quad_emitter_v=1.6819, rf_base_v=1.5453, rf_emitter_v=0.8988, tail_v=0.89003, tank_centre_v=2.2821, outbuf_emitter_v=1.4683, vbrf_v=1.5502, rf_vbe_v=0.64647, quad_vbe_v=0.72527, lo_vbe_v=0.72265, idle_ma=28.898
dac ff_hot_low: trim_range_mv=5.635, trim_step_max_mv=0.36458, trim_step_min_mv=0.36259, carry_step_mv=0.36358, offset_mv=0.0005804
```

## ss_passives_fast

ss MOS, 3.135 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_passives_fast --samples 0 --out build/crossings/ss_passives_fast -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.406895 dBm | at least -4 | met on the schematic |
| function | 0.406895 dBm | at least -4 | met on the schematic |
| f3_suppression | 51.8199 dBc | at least 30 | met on the schematic |
| p2f0 | 0.00242515 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.558435 dB | at most 2 | met on the schematic |
| quadrature_error | 7.83209 deg | at most 10 | met on the schematic |
| supply_current | 26.7768 mA | at most 35 | met on the schematic |
| vce_max | 1.57757 V | at most 1.6 | met on the schematic |
| pole_q | 0.352132  | at most 0.7 | met on the schematic |
| kick | 0.341455 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.00242515 dBm | at least -1 | met on the schematic |

Figures as printed:

```
top ss_passives_fast: p1_dbm=-55.501, p3_dbm=-52.438, f1_dbc=55.908, f3_dbc=52.845, quad_err_deg=4.3263, lo_mv=345.46, irf_min_ma=0.27592, irf_bias_ma=2.4665, tank_swing_v=0.37671, vce_max_v=1.5706, icc_ma=26.777, p2f0_dbm=0.4069
band ss_passives_fast: p2f0_min_dbm=0.0024252, p2f0_var_db=0.55844, f3_min_dbc=51.82, quad_err_max_deg=7.8321
pole ss_passives_fast: q=0.35213, f90_ghz=9.6675, phase_10g_deg=-91.342
kick ss_passives_fast: settle_ns=0.34146, supply_settle_ns=1.6237
dcop ss_passives_fast: lo_base_v=3.1343, quad_base_v=2.2611, quad_emitter_v=1.3856, rf_base_v=1.4095, rf_emitter_v=0.58085, tail_v=0.57185, tank_centre_v=2.2724, outbuf_emitter_v=1.3334, vbrf_v=1.4111, rf_vbe_v=0.82863, quad_vbe_v=0.87555, lo_vbe_v=0.8706, idle_ma=26.756
dac ss_passives_fast: trim_range_mv=5.6248, trim_step_max_mv=0.36323, trim_step_min_mv=0.3626, carry_step_mv=0.36279, offset_mv=0.00054108
```

## ff_passives_slow

ff MOS, 3.465 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_passives_slow --samples 0 --out build/crossings/ff_passives_slow -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | -1.11829 dBm | at least -4 | met on the schematic |
| function | -1.11829 dBm | at least -4 | met on the schematic |
| f3_suppression | 60.8343 dBc | at least 30 | met on the schematic |
| p2f0 | -2.14035 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.8305 dB | at most 2 | met on the schematic |
| quadrature_error | 9.47433 deg | at most 10 | met on the schematic |
| supply_current | 23.6068 mA | at most 35 | met on the schematic |
| vce_max | 1.54729 V | at most 1.6 | met on the schematic |
| pole_q | 0.616073  | at most 0.7 | met on the schematic |
| kick | 0.502706 ns | at most 1 | met on the schematic |
| p2f0_stretch | -2.14035 dBm | at least -1 | missed on the schematic |

Figures as printed:

```
top ff_passives_slow: p1_dbm=-57.467, p3_dbm=-63.345, f1_dbc=56.349, f3_dbc=62.227, quad_err_deg=4.6739, lo_mv=349.83, irf_min_ma=0.14931, irf_bias_ma=1.9673, tank_swing_v=0.3021, vce_max_v=1.327, icc_ma=23.607, p2f0_dbm=-1.1183
band ff_passives_slow: p2f0_min_dbm=-2.1404, p2f0_var_db=1.8305, f3_min_dbc=60.834, quad_err_max_deg=9.4743
pole ff_passives_slow: q=0.61607, f90_ghz=8.3641, phase_10g_deg=-102.34
kick ff_passives_slow: settle_ns=0.50271, supply_settle_ns=1.1938
dcop ff_passives_slow: lo_base_v=3.4571, quad_base_v=2.7175, quad_emitter_v=1.9785, rf_base_v=1.8262, rf_emitter_v=1.1676, tail_v=1.1604, tank_centre_v=2.618, outbuf_emitter_v=1.7882, vbrf_v=1.8425, rf_vbe_v=0.6586, quad_vbe_v=0.73899, lo_vbe_v=0.7362, idle_ma=23.585
dac ff_passives_slow: trim_range_mv=5.4284, trim_step_max_mv=0.35193, trim_step_min_mv=0.34873, carry_step_mv=0.35004, offset_mv=0.00046213
```
