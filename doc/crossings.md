# Crossings

Each block's short bench at the crossings of the supply, temperature and process ranges, with every row judged by signoff sim at that corner. The runs use whatever netlist the models configuration names for each cell (the extracted core once it is drawn), so signoff's 'on the schematic' speaks of the bias, level shifter and buffer, which stay schematic. Made by `make crossings` (benches/crossings.py), which writes this file; a failed run or a missed row is listed as it came out.

## ss_hot

ss MOS, 3.135 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_hot --samples 0 --out build/crossings/ss_hot -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.54447 dBm | at least -4 | met on the schematic |
| function | 1.54447 dBm | at least -4 | met on the schematic |
| f3_suppression | 51.3899 dBc | at least 30 | met on the schematic |
| p2f0 | 0.426344 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.58208 dB | at most 2 | met on the schematic |
| quadrature_error | 7.93532 deg | at most 10 | met on the schematic |
| supply_current | 23.7335 mA | at most 35 | met on the schematic |
| vce_max | 1.21748 V | at most 1.6 | met on the schematic |
| pole_q | 0.401796  | at most 0.7 | met on the schematic |
| kick | 0.59624 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.426344 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.14297 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.22104 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.79183 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.93532 deg | at most 10 | met on the schematic |
| pole_quadrature | -95.4435 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ss_hot: p1_dbm=-69.565, p3_dbm=-51.666, f1_dbc=71.109, f3_dbc=53.21, quad_err_deg=4.8981, quad_signed_deg=4.8981, quad_pin_deg=0.93378, quad_pin_signed_deg=0.93378, lo_mv=336.59, irf_min_ma=0.13658, irf_bias_ma=1.9608, tank_swing_v=0.37518, vce_max_v=1.1417, quad_vbc_max_v=0.58659, icc_ma=23.733, p2f0_dbm=1.5445
band ss_hot: p2f0_min_dbm=0.42634, p2f0_var_db=1.5821, f3_min_dbc=51.39, quad_err_max_deg=7.9353, quad_pin_max_deg=3.5788, vce_max_v=1.143, quad_vbc_max_v=0.58659
pole ss_hot: q=0.4018, f90_ghz=8.8414, phase_10g_deg=-95.444, phase_fin_deg=-95.444
kick ss_hot: settle_ns=0.59624, supply_settle_ns=0.59427
dcop ss_hot: lo_base_v=3.1274, quad_base_v=2.4174, quad_emitter_v=1.6787, rf_base_v=1.463, rf_emitter_v=0.77863, tail_v=0.76627, tank_centre_v=2.3605, outbuf_emitter_v=1.5327, vbrf_v=1.4792, rf_vbe_v=0.68436, quad_vbe_v=0.73872, lo_vbe_v=0.70659, idle_ma=23.718
dac ss_hot: trim_range_mv=5.3383, trim_step_max_mv=0.35099, trim_step_min_mv=0.33768, carry_step_mv=0.34455, offset_mv=0.00016413
```

## ff_cold

ff MOS, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_cold --samples 0 --out build/crossings/ff_cold -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.223721 dBm | at least -4 | met on the schematic |
| function | 0.223721 dBm | at least -4 | met on the schematic |
| f3_suppression | 48.5853 dBc | at least 30 | met on the schematic |
| p2f0 | -0.0432107 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.266931 dB | at most 2 | met on the schematic |
| quadrature_error | 6.83992 deg | at most 10 | met on the schematic |
| supply_current | 27.3377 mA | at most 35 | met on the schematic |
| vce_max | 1.27887 V | at most 1.6 | met on the schematic |
| pole_q | 0.155277  | at most 0.7 | met on the schematic |
| kick | 0.406145 ns | at most 1 | met on the schematic |
| p2f0_stretch | -0.0432107 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.27887 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.27887 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.83992 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.93013 deg | at most 10 | met on the schematic |
| pole_quadrature | -87.4961 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_cold: p1_dbm=-63.929, p3_dbm=-50.324, f1_dbc=64.153, f3_dbc=50.547, quad_err_deg=5.7878, quad_signed_deg=-5.7878, quad_pin_deg=7.6861, quad_pin_signed_deg=-7.6861, lo_mv=337.68, irf_min_ma=0.30178, irf_bias_ma=2.4745, tank_swing_v=0.35232, vce_max_v=1.2789, quad_vbc_max_v=0.58148, icc_ma=27.338, p2f0_dbm=0.22372
band ff_cold: p2f0_min_dbm=-0.043211, p2f0_var_db=0.26693, f3_min_dbc=48.585, quad_err_max_deg=6.8399, quad_pin_max_deg=9.187, vce_max_v=1.2789, quad_vbc_max_v=0.58804
pole ff_cold: q=0.15528, f90_ghz=11.3, phase_10g_deg=-87.496, phase_fin_deg=-87.496
kick ff_cold: settle_ns=0.40614, supply_settle_ns=1.1017
dcop ff_cold: lo_base_v=3.4643, quad_base_v=2.608, quad_emitter_v=1.7322, rf_base_v=1.7181, rf_emitter_v=0.87445, tail_v=0.8589, tank_centre_v=2.5685, outbuf_emitter_v=1.6303, vbrf_v=1.7197, rf_vbe_v=0.84364, quad_vbe_v=0.87576, lo_vbe_v=0.85375, idle_ma=27.328
dac ff_cold: trim_range_mv=5.5956, trim_step_max_mv=0.36542, trim_step_min_mv=0.35188, carry_step_mv=0.3611, offset_mv=0.00010875
```

## ff_hot_low

ff MOS, 3.135 V, 125 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | -0.284845 dBm | at least -4 | met on the schematic |
| function | -0.284845 dBm | at least -4 | met on the schematic |
| f3_suppression | 49.5157 dBc | at least 30 | met on the schematic |
| p2f0 | -0.598929 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.314083 dB | at most 2 | met on the schematic |
| quadrature_error | 7.93013 deg | at most 10 | met on the schematic |
| supply_current | 29.4465 mA | at most 35 | met on the schematic |
| vce_max | 1.27887 V | at most 1.6 | met on the schematic |
| pole_q | 0.30502  | at most 0.7 | met on the schematic |
| kick | 0.4741 ns | at most 1 | met on the schematic |
| p2f0_stretch | -0.598929 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.11017 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.27078 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.83992 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.93013 deg | at most 10 | met on the schematic |
| pole_quadrature | -90.0124 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_hot_low: p1_dbm=-62.84, p3_dbm=-51.822, f1_dbc=62.555, f3_dbc=51.537, quad_err_deg=5.7584, quad_signed_deg=-5.7584, quad_pin_deg=7.5239, quad_pin_signed_deg=-7.5239, lo_mv=325.48, irf_min_ma=0.47373, irf_bias_ma=2.4027, tank_swing_v=0.31235, vce_max_v=1.1099, quad_vbc_max_v=0.52873, icc_ma=29.447, p2f0_dbm=-0.28485
band ff_hot_low: p2f0_min_dbm=-0.59893, p2f0_var_db=0.31408, f3_min_dbc=49.516, quad_err_max_deg=7.9301, quad_pin_max_deg=9.9132, vce_max_v=1.1102, quad_vbc_max_v=0.52873
pole ff_hot_low: q=0.30502, f90_ghz=9.9965, phase_10g_deg=-90.012, phase_fin_deg=-90.012
kick ff_hot_low: settle_ns=0.4741, supply_settle_ns=1.1174
dcop ff_hot_low: lo_base_v=3.1326, quad_base_v=2.4353, quad_emitter_v=1.7103, rf_base_v=1.5131, rf_emitter_v=0.84108, tail_v=0.82596, tank_centre_v=2.378, outbuf_emitter_v=1.5652, vbrf_v=1.518, rf_vbe_v=0.67203, quad_vbe_v=0.725, lo_vbe_v=0.69454, idle_ma=29.444
dac ff_hot_low: trim_range_mv=5.5782, trim_step_max_mv=0.36862, trim_step_min_mv=0.35066, carry_step_mv=0.36016, offset_mv=0.00019786
```

## ss_passives_fast

ss MOS, 3.135 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_passives_fast --samples 0 --out build/crossings/ss_passives_fast -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.191245 dBm | at least -4 | met on the schematic |
| function | 0.191245 dBm | at least -4 | met on the schematic |
| f3_suppression | 48.5529 dBc | at least 30 | met on the schematic |
| p2f0 | -0.0561786 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.247424 dB | at most 2 | met on the schematic |
| quadrature_error | 6.7799 deg | at most 10 | met on the schematic |
| supply_current | 27.2663 mA | at most 35 | met on the schematic |
| vce_max | 1.28064 V | at most 1.6 | met on the schematic |
| pole_q | 0.155979  | at most 0.7 | met on the schematic |
| kick | 0.409603 ns | at most 1 | met on the schematic |
| p2f0_stretch | -0.0561786 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.27266 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.27266 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.85027 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.96814 deg | at most 10 | met on the schematic |
| pole_quadrature | -87.5488 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ss_passives_fast: p1_dbm=-64.263, p3_dbm=-50.447, f1_dbc=64.454, f3_dbc=50.638, quad_err_deg=5.7372, quad_signed_deg=-5.7372, quad_pin_deg=7.6382, quad_pin_signed_deg=-7.6382, lo_mv=337.61, irf_min_ma=0.299, irf_bias_ma=2.4672, tank_swing_v=0.35287, vce_max_v=1.2727, quad_vbc_max_v=0.58079, icc_ma=27.266, p2f0_dbm=0.19124
band ss_passives_fast: p2f0_min_dbm=-0.056179, p2f0_var_db=0.24742, f3_min_dbc=48.553, quad_err_max_deg=6.7799, quad_pin_max_deg=9.1487, vce_max_v=1.2727, quad_vbc_max_v=0.58596
pole ss_passives_fast: q=0.15598, f90_ghz=11.261, phase_10g_deg=-87.549, phase_fin_deg=-87.549
kick ss_passives_fast: settle_ns=0.4096, supply_settle_ns=1.1097
dcop ss_passives_fast: lo_base_v=3.1343, quad_base_v=2.278, quad_emitter_v=1.4023, rf_base_v=1.3897, rf_emitter_v=0.54615, tail_v=0.53065, tank_centre_v=2.2386, outbuf_emitter_v=1.3006, vbrf_v=1.3913, rf_vbe_v=0.84357, quad_vbe_v=0.87568, lo_vbe_v=0.8537, idle_ma=27.263
dac ss_passives_fast: trim_range_mv=5.5764, trim_step_max_mv=0.36446, trim_step_min_mv=0.35075, carry_step_mv=0.35983, offset_mv=6.3588e-05
```

## ff_passives_slow

ff MOS, 3.465 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_passives_slow --samples 0 --out build/crossings/ff_passives_slow -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.66541 dBm | at least -4 | met on the schematic |
| function | 1.66541 dBm | at least -4 | met on the schematic |
| f3_suppression | 51.4667 dBc | at least 30 | met on the schematic |
| p2f0 | 0.561061 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.54201 dB | at most 2 | met on the schematic |
| quadrature_error | 7.77073 deg | at most 10 | met on the schematic |
| supply_current | 24.0089 mA | at most 35 | met on the schematic |
| vce_max | 1.21557 V | at most 1.6 | met on the schematic |
| pole_q | 0.400411  | at most 0.7 | met on the schematic |
| kick | 0.592638 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.561061 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.14575 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.228 V | at most 1.6 | met on the schematic |
| quadrature_error_ss_cold_high | 6.81775 deg | at most 10 | met on the schematic |
| quadrature_error_ss_hot_low | 7.98624 deg | at most 10 | met on the schematic |
| pole_quadrature | -95.3056 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_passives_slow: p1_dbm=-73.432, p3_dbm=-51.552, f1_dbc=75.097, f3_dbc=53.218, quad_err_deg=4.7323, quad_signed_deg=4.7323, quad_pin_deg=0.83004, quad_pin_signed_deg=0.83004, lo_mv=337, irf_min_ma=0.14124, irf_bias_ma=1.9666, tank_swing_v=0.37715, vce_max_v=1.1445, quad_vbc_max_v=0.58813, icc_ma=24.009, p2f0_dbm=1.6654
band ff_passives_slow: p2f0_min_dbm=0.56106, p2f0_var_db=1.542, f3_min_dbc=51.467, quad_err_max_deg=7.7707, quad_pin_max_deg=3.4736, vce_max_v=1.1458, quad_vbc_max_v=0.58813
pole ff_passives_slow: q=0.40041, f90_ghz=8.8642, phase_10g_deg=-95.306, phase_fin_deg=-95.306
kick ff_passives_slow: settle_ns=0.59264, supply_settle_ns=0.58981
dcop ff_passives_slow: lo_base_v=3.4573, quad_base_v=2.7468, quad_emitter_v=2.008, rf_base_v=1.7903, rf_emitter_v=1.1058, tail_v=1.0934, tank_centre_v=2.6903, outbuf_emitter_v=1.8614, vbrf_v=1.8066, rf_vbe_v=0.68447, quad_vbe_v=0.73885, lo_vbe_v=0.70707, idle_ma=23.988
dac ff_passives_slow: trim_range_mv=5.3524, trim_step_max_mv=0.35436, trim_step_min_mv=0.33552, carry_step_mv=0.34542, offset_mv=0.00013105
```
