# Model records

The record did not complete. `make model-records`, beside the sign-off run (`signoff run signoff/enkdoubler20.toml`, in `build/signoff/enkdoubler20`), ran `signoff sim signoff/enkdoubler20.toml model --corner slow_cold,fast_hot --out build/records/trim -j 2 --at temp=27 --at vdd=3.3`, which printed:

```
model slow_cold temp=27.0 vdd=3.3: p2f0_model_dbm=3.5011, p2f0_transistors_dbm=2.9292, p2f0_error_db=0.57191, quad_err_ac_model_deg=7.2384, quad_err_dc_model_deg=11.79, quad_err_transistors_deg=4.6372, quad_err_quad_run_model_deg=0.67753, k_lo_model=1.3786, vos_model_mv=-0.93904, f1_untrimmed_model_dbc=61.744, f1_untrimmed_transistors_dbc=61.744, trim_code_model=18, f1_model_dbc=69.674, f1_transistors_dbc=65.963, noise_floor_model_dbc_hz=-145.05, noise_input_model_dbc_hz=-170.97, noise_total_model_dbc_hz=-145.04, out_cm_v=1.5391, out_source_re_ohm=21.852, out_source_im_ohm=28.003, v_lo_mv=337.82, dac_step_mv=0.34263, tank_rejection_db=12.375
model fast_hot temp=27.0 vdd=3.3: the command of bench model exited with 1: model.py: ngspice reported 'Note: Transient op started', see build/records/trim/spec/model/fast_hot_temp_27.0_vdd_3.3/blocks.log; see build/records/trim/spec/model/fast_hot_temp_27.0_vdd_3.3/command.log
row model_agreement, not measured: 1 of 2 runs gave no value: at fast_hot temp=27.0 vdd=3.3, the command of bench model exited with 1: model.py: ngspice reported 'Note: Transient op started', see build/records/trim/spec/model/fast_hot_temp_27.0_vdd_3.3/blocks.log; see build/records/trim/spec/model/fast_hot_temp_27.0_vdd_3.3/command.log
Not a sign-off. Schematic of bias, loshift, outbuf; runs in build/records/trim/spec
```
