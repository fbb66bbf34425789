# Crossings

Each block's short bench at the crossings of the supply, temperature and process ranges, with every row judged by signoff sim at that corner. The runs use whatever netlist the models configuration names for each cell (the extracted core once it is drawn), so signoff's 'on the schematic' speaks of the bias, level shifter and buffer, which stay schematic. Made by `make crossings` (benches/crossings.py), which writes this file; a failed run or a missed row is listed as it came out.

## ss_hot

ss MOS, 3.135 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_hot --samples 0 --out build/crossings/ss_hot -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.9118 dBm | at least -4 | met on the schematic |
| function | 1.9118 dBm | at least -4 | met on the schematic |
| f3_suppression | 54.9883 dBc | at least 30 | met on the schematic |
| p2f0 | 1.01347 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.28007 dB | at most 2 | met on the schematic |
| quadrature_error | 7.33447 deg | at most 10 | met on the schematic |
| supply_current | 23.3327 mA | at most 35 | met on the schematic |
| vce_max | 1.24522 V | at most 1.6 | met on the schematic |
| pole_q | 0.476343  | at most 0.7 | met on the schematic |
| kick | 0.60921 ns | at most 1 | met on the schematic |
| p2f0_stretch | 1.01347 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.12235 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.24792 V | at most 1.6 | met on the schematic |
| pole_quadrature | -96.9779 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ss_hot: p1_dbm=-57.365, p3_dbm=-54.566, f1_dbc=59.277, f3_dbc=56.478, quad_err_deg=4.0175, quad_signed_deg=4.0175, lo_mv=330.74, irf_min_ma=0.087066, irf_bias_ma=1.9623, tank_swing_v=0.38721, vce_max_v=1.1217, quad_vbc_max_v=0.59535, icc_ma=23.333, p2f0_dbm=1.9118
band ss_hot: p2f0_min_dbm=1.0135, p2f0_var_db=1.2801, f3_min_dbc=54.988, quad_err_max_deg=7.3345, vce_max_v=1.1223, quad_vbc_max_v=0.59535
pole ss_hot: q=0.47634, f90_ghz=8.7626, phase_10g_deg=-96.978, phase_fin_deg=-96.978
kick ss_hot: settle_ns=0.60921, supply_settle_ns=0.56824
dcop ss_hot: lo_base_v=3.1274, quad_base_v=2.4174, quad_emitter_v=1.6787, rf_base_v=1.4632, rf_emitter_v=0.77887, tail_v=0.76836, tank_centre_v=2.362, outbuf_emitter_v=1.5342, vbrf_v=1.4795, rf_vbe_v=0.68436, quad_vbe_v=0.73872, lo_vbe_v=0.70657, idle_ma=23.312
dac ss_hot: trim_range_mv=5.3366, trim_step_max_mv=0.34589, trim_step_min_mv=0.34293, carry_step_mv=0.34436, offset_mv=0.00037542
```

## ff_cold

ff MOS, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_cold --samples 0 --out build/crossings/ff_cold -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.6151 dBm | at least -4 | met on the schematic |
| function | 1.6151 dBm | at least -4 | met on the schematic |
| f3_suppression | 47.5859 dBc | at least 30 | met on the schematic |
| p2f0 | 1.496 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.119107 dB | at most 2 | met on the schematic |
| quadrature_error | 6.4104 deg | at most 10 | met on the schematic |
| supply_current | 26.8524 mA | at most 35 | met on the schematic |
| vce_max | 1.27024 V | at most 1.6 | met on the schematic |
| pole_q | 0.242888  | at most 0.7 | met on the schematic |
| kick | 0.38584 ns | at most 1 | met on the schematic |
| p2f0_stretch | 1.496 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.27157 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.27157 V | at most 1.6 | met on the schematic |
| pole_quadrature | -88.7906 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_cold: p1_dbm=-55.528, p3_dbm=-46.377, f1_dbc=57.144, f3_dbc=47.992, quad_err_deg=4.4843, quad_signed_deg=-4.4843, lo_mv=333.49, irf_min_ma=0.2433, irf_bias_ma=2.474, tank_swing_v=0.40627, vce_max_v=1.2702, quad_vbc_max_v=0.62348, icc_ma=26.852, p2f0_dbm=1.6151
band ff_cold: p2f0_min_dbm=1.496, p2f0_var_db=0.11911, f3_min_dbc=47.586, quad_err_max_deg=6.4104, vce_max_v=1.2716, quad_vbc_max_v=0.62748
pole ff_cold: q=0.24289, f90_ghz=10.437, phase_10g_deg=-88.791, phase_fin_deg=-88.791
kick ff_cold: settle_ns=0.38584, supply_settle_ns=1.0411
dcop ff_cold: lo_base_v=3.4643, quad_base_v=2.608, quad_emitter_v=1.7322, rf_base_v=1.7182, rf_emitter_v=0.87459, tail_v=0.86137, tank_centre_v=2.5687, outbuf_emitter_v=1.6306, vbrf_v=1.7198, rf_vbe_v=0.84364, quad_vbe_v=0.87576, lo_vbe_v=0.85375, idle_ma=26.833
dac ff_cold: trim_range_mv=5.5913, trim_step_max_mv=0.36109, trim_step_min_mv=0.3605, carry_step_mv=0.36071, offset_mv=0.00033966
```

## ff_hot_low

ff MOS, 3.135 V, 125 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 0.835487 dBm | at least -4 | met on the schematic |
| function | 0.835487 dBm | at least -4 | met on the schematic |
| f3_suppression | 49.6094 dBc | at least 30 | met on the schematic |
| p2f0 | 0.532866 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.302621 dB | at most 2 | met on the schematic |
| quadrature_error | 7.57129 deg | at most 10 | met on the schematic |
| supply_current | 28.9475 mA | at most 35 | met on the schematic |
| vce_max | 1.27024 V | at most 1.6 | met on the schematic |
| pole_q | 0.383229  | at most 0.7 | met on the schematic |
| kick | 0.474207 ns | at most 1 | met on the schematic |
| p2f0_stretch | 0.532866 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.09978 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.26265 V | at most 1.6 | met on the schematic |
| pole_quadrature | -91.3749 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_hot_low: p1_dbm=-57.377, p3_dbm=-49.843, f1_dbc=58.213, f3_dbc=50.678, quad_err_deg=4.5617, quad_signed_deg=-4.5617, lo_mv=320.56, irf_min_ma=0.38575, irf_bias_ma=2.4036, tank_swing_v=0.3472, vce_max_v=1.0994, quad_vbc_max_v=0.5545, icc_ma=28.948, p2f0_dbm=0.83549
band ff_hot_low: p2f0_min_dbm=0.53287, p2f0_var_db=0.30262, f3_min_dbc=49.609, quad_err_max_deg=7.5713, vce_max_v=1.0998, quad_vbc_max_v=0.5545
pole ff_hot_low: q=0.38323, f90_ghz=9.6866, phase_10g_deg=-91.375, phase_fin_deg=-91.375
kick ff_hot_low: settle_ns=0.47421, supply_settle_ns=1.0724
dcop ff_hot_low: lo_base_v=3.1326, quad_base_v=2.4354, quad_emitter_v=1.7104, rf_base_v=1.5133, rf_emitter_v=0.84125, tail_v=0.82841, tank_centre_v=2.3785, outbuf_emitter_v=1.5658, vbrf_v=1.5182, rf_vbe_v=0.67203, quad_vbe_v=0.725, lo_vbe_v=0.69452, idle_ma=28.943
dac ff_hot_low: trim_range_mv=5.5766, trim_step_max_mv=0.36077, trim_step_min_mv=0.35885, carry_step_mv=0.35987, offset_mv=0.00036836
```

## ss_passives_fast

ss MOS, 3.135 V, -40 C, res bcs, cap bcs, hbt bcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ss_passives_fast --samples 0 --out build/crossings/ss_passives_fast -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 1.56618 dBm | at least -4 | met on the schematic |
| function | 1.56618 dBm | at least -4 | met on the schematic |
| f3_suppression | 47.5926 dBc | at least 30 | met on the schematic |
| p2f0 | 1.4421 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 0.124081 dB | at most 2 | met on the schematic |
| quadrature_error | 6.34559 deg | at most 10 | met on the schematic |
| supply_current | 26.7603 mA | at most 35 | met on the schematic |
| vce_max | 1.27224 V | at most 1.6 | met on the schematic |
| pole_q | 0.243684  | at most 0.7 | met on the schematic |
| kick | 0.389403 ns | at most 1 | met on the schematic |
| p2f0_stretch | 1.4421 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.26443 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.26443 V | at most 1.6 | met on the schematic |
| pole_quadrature | -88.8444 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ss_passives_fast: p1_dbm=-55.905, p3_dbm=-46.493, f1_dbc=57.471, f3_dbc=48.059, quad_err_deg=4.4016, quad_signed_deg=-4.4016, lo_mv=333.41, irf_min_ma=0.24221, irf_bias_ma=2.4668, tank_swing_v=0.40637, vce_max_v=1.262, quad_vbc_max_v=0.62192, icc_ma=26.76, p2f0_dbm=1.5662
band ss_passives_fast: p2f0_min_dbm=1.4421, p2f0_var_db=0.12408, f3_min_dbc=47.593, quad_err_max_deg=6.3456, vce_max_v=1.2644, quad_vbc_max_v=0.62504
pole ss_passives_fast: q=0.24368, f90_ghz=10.415, phase_10g_deg=-88.844, phase_fin_deg=-88.844
kick ss_passives_fast: settle_ns=0.3894, supply_settle_ns=1.0481
dcop ss_passives_fast: lo_base_v=3.1343, quad_base_v=2.278, quad_emitter_v=1.4023, rf_base_v=1.3899, rf_emitter_v=0.54629, tail_v=0.53311, tank_centre_v=2.2388, outbuf_emitter_v=1.3009, vbrf_v=1.3915, rf_vbe_v=0.84358, quad_vbe_v=0.87568, lo_vbe_v=0.8537, idle_ma=26.749
dac ss_passives_fast: trim_range_mv=5.5708, trim_step_max_mv=0.35974, trim_step_min_mv=0.35917, carry_step_mv=0.35938, offset_mv=0.00030285
```

## ff_passives_slow

ff MOS, 3.465 V, 125 C, res wcs, cap wcs, hbt wcs

Command: `signoff sim benches/crossings.toml dcop pole dac top kick band --corner ff_passives_slow --samples 0 --out build/crossings/ff_passives_slow -j 4`

| Row | Value | Bound | Verdict |
|---|---|---|---|
| function_tt | 2.042 dBm | at least -4 | met on the schematic |
| function | 2.042 dBm | at least -4 | met on the schematic |
| f3_suppression | 54.7121 dBc | at least 30 | met on the schematic |
| p2f0 | 1.15269 dBm | at least -4 | met on the schematic |
| p2f0_flatness | 1.25425 dB | at most 2 | met on the schematic |
| quadrature_error | 7.26961 deg | at most 10 | met on the schematic |
| supply_current | 23.6248 mA | at most 35 | met on the schematic |
| vce_max | 1.24605 V | at most 1.6 | met on the schematic |
| pole_q | 0.475079  | at most 0.7 | met on the schematic |
| kick | 0.605573 ns | at most 1 | met on the schematic |
| p2f0_stretch | 1.15269 dBm | at least -1 | met on the schematic |
| band_vce_max_hot | 1.12501 V | at most 1.6 | met on the schematic |
| band_vce_max_cold | 1.24766 V | at most 1.6 | met on the schematic |
| pole_quadrature | -96.8464 deg | at least -105, at most -75 | met on the schematic |

Figures as printed:

```
top ff_passives_slow: p1_dbm=-56.999, p3_dbm=-54.265, f1_dbc=59.041, f3_dbc=56.307, quad_err_deg=3.9599, quad_signed_deg=3.9599, lo_mv=331.16, irf_min_ma=0.090767, irf_bias_ma=1.9678, tank_swing_v=0.38924, vce_max_v=1.1245, quad_vbc_max_v=0.59695, icc_ma=23.625, p2f0_dbm=2.042
band ff_passives_slow: p2f0_min_dbm=1.1527, p2f0_var_db=1.2543, f3_min_dbc=54.712, quad_err_max_deg=7.2696, vce_max_v=1.125, quad_vbc_max_v=0.59695
pole ff_passives_slow: q=0.47508, f90_ghz=8.7806, phase_10g_deg=-96.846, phase_fin_deg=-96.846
kick ff_passives_slow: settle_ns=0.60557, supply_settle_ns=0.56395
dcop ff_passives_slow: lo_base_v=3.4573, quad_base_v=2.7468, quad_emitter_v=2.008, rf_base_v=1.7905, rf_emitter_v=1.1061, tail_v=1.0955, tank_centre_v=2.6918, outbuf_emitter_v=1.863, vbrf_v=1.8068, rf_vbe_v=0.68447, quad_vbe_v=0.73885, lo_vbe_v=0.70706, idle_ma=23.599
dac ff_passives_slow: trim_range_mv=5.3501, trim_step_max_mv=0.34683, trim_step_min_mv=0.34371, carry_step_mv=0.34506, offset_mv=0.00031047
```
