# enkdoubler20

enkdoubler20 is a frequency-doubler hard macro on IHP SG13G2 for an automotive radar transceiver. It takes a 9.5 to 10.5 GHz differential LO at 0 dBm and delivers 19 to 21 GHz into the 100 ohm input of the next multiplier, from 3.135 to 3.465 V and -40 to 125 C. One Gilbert cell is driven on both ports by the same input, and the RF current is put in quadrature with the LO by emitter inductors that resonate with the RF pair's own base-emitter capacitance.

```
              +-- C_RF divider --> rfpair --(XP, XN)--> quad --(TKP, TKN)--> tank --> outbuf --> OUTP, OUTN
INP, INN -> term                     |  L_E, off core        ^ LOP, LON
              +-- C_LO --> loshift --+-----------------------+
                                     trimdac (sinks through R_LS)  <-- TRIM[4:0]
IREF -> bias -> tail sinks, follower sinks, VBRF, trim DAC reference, dummy feed
EN ---> bias (Schmitt trigger; low takes every line to its rail and opens IREF)
```

The RF pair, the quad and the trim DAC are drawn as one cell, `core`, and every row below runs on its extracted netlist with the bias, level shifter and output buffer as schematic SPICE on kit devices. The inductors are lumped models outside the core.

## Results

Figures from `.ci/run` (`make check`) on 2026-12-24 at commit 5afd220, in a fresh clone beside a read-only copy of the shared documents, with an empty HOME, alone on 8 cores. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.135 V, -40 C, wcs passives and HBT) and fast_hot (ff, 3.465 V, 125 C, bcs). Every figure comes from the extracted core with the schematic bias, level shifter and buffer. Rows with samples hold for 10 fixed-seed mismatch samples at each corner. The quadrature error is read from the quad's output DC term, so it includes the quad's own switching delay.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, 2f0 at 10 GHz | -4 dBm min | +1.37 dBm | tt | met |
| function, 2f0 at 10 GHz | -4 dBm min | -0.25 dBm | fast_hot | met |
| p2f0, worst over the band | -4 dBm min | -0.54 dBm | fast_hot, 10.5 GHz | met |
| p2f0_flatness | 2 dB max | 0.47 dB | slow_cold | met |
| f3_suppression | 30 dBc min | 47.3 dBc | slow_cold | met |
| quadrature_error, from the output DC term | 10 deg max | 8.0 deg | fast_hot, 9.5 GHz | met |
| f0_suppression, trimmed and held | 35 dBc min | 51.7 dBc | slow_cold sample 7 | met |
| f0 before trim (printed) | | 44.7 dBc | fast_hot sample 5 | |
| trim_range | 5 mV min | 5.34 mV | slow_cold sample 10 | met |
| trim_step | 0.4 mV max | 0.381 mV | fast_hot sample 7 | met |
| supply_current | 35 mA max | 25.5 mA | tt | met |
| vce_max at 3.465 V, -40 and 125 C, LO on in the steady state | 1.6 V max | 1.279 V | ff process, -40 C | met |
| pole_q | 0.7 max | 0.29 | fast_hot | met |
| kick | 1 ns max | 0.50 ns | slow_cold | met |
| model_agreement, model against transistors | 1 dB max | 0.35 dB | tt | met |
| f0_suppression_stretch | 40 dBc min | 51.7 dBc | slow_cold sample 7 | met (stretch) |
| p2f0_stretch | -1 dBm min | -0.54 dBm | fast_hot | met (stretch) |
| band_vce_max_hot and band_vce_max_cold (own rows) | 1.6 V max | 1.279 V | fast_hot's models, -40 C | met |
| quadrature_error_ss_cold_high and quadrature_error_ss_hot_low (own rows) | 10 deg max | 7.97 deg | slow_cold's models, 125 C, 3.135 V | met |
| pole_quadrature (own row) | -105 to -75 deg | -91.6 deg | slow_cold | met |
| power_down_current, EN low, into VCC and IREF (own row) | 10 uA max | 0.18 uA | fast_hot | met |
| wake_up, EN rising to the DAC within 0.1 code (own row) | 1 us max | 735 ns | slow_cold | met (aim of 200 ns missed) |
| power_vce_max_hot and power_vce_max_cold, from the operating point through the power-down and the wake-up, LO off (own rows) | 1.6 V max | 1.088 V | fast_hot's models, -40 C | met |
| wake_vce_max_hot and wake_vce_max_cold, through the wake-up from EN with 0 dBm of LO on the input (own rows) | 1.6 V max | 1.230 V | fast_hot's models, -40 C | met |

The wake_up row wakes the macro after 3 us with EN low. Started from the operating point with EN low, the state after a long power-down, a copy of the power bench's slow_cold run read 786 ns where the bench read 752 ns (at 495bb38, before the substrate tie rows in the DAC, ngspice alone, extracted core). No bias line overshoots at wake-up, since NBC leads NBT (design note *The reference's cascode line at wake-up*). With the LO off, through the power-down and the wake-up, the largest Vce of any npn13G2 is the output followers', 1.06 to 1.09 V about 95 to 125 ns after EN rises, and every other group stays at its on-state level. `make wake-vce` (doc/wake-vce.md) repeats that with the LO off on the tt, ss and ff models at -40 and 125 C and 3.465 V, with EN through 1 kohm on 10 ns and 1 us edges and with supply ramps from 0 V over 20 ns and 1 us: every group stays under 1.2 V in the 30 runs (extracted core, schematic blocks). With 0 dBm of LO on the input the wake bench reads 1.117 V at fast_hot and 1.230 V on its models at -40 C, each the on-state level at the end of its record. At its reltol of 1e-3 it reads the RF pair within 2 mV of reltol 1e-4 and the output followers' steady-state peak up to 39 mV low (copies of its two runs at reltol 1e-4 at 495bb38, whose wake bench printed the same figures, ngspice alone, extracted core); the top and band benches hold that steady state, at 1.279 V.

`make power-records RECORDFLAGS=--skip-mid-run` (doc/power-down.md) ran at 0bf0b82, before the core's substrate ties. With the LO on and EN low the off current falls to 0.34 to 0.49 uA after 1 us and is still falling. Slow edges, glitches, EN held at half VCC and both start-ups pass at every corner, and without self-heating the power bench reads the same figures. One requirement fails: with EN low the LO forward-biases the RF pair's base-collector junction by up to 0.58 V, because VBRF stays on its follower near VCC (pending row off-state-junctions, design note *RF pair's base-collector junction with EN low*). The mid-run power-downs were left out of that record; in the last record that ran them (at 0398704, beside the CI run at a82b2c5, before node X's redraw, the follower's tap and NBC's resistor), a power-down of 300 ns in the middle of a trimmed run with the LO on left 2f0 within 0.002 dB and f0 at 56.7 dBc or better in the three samples that ran; f0's part along the trim axis read -0.009, -0.225 and -0.007 step from before, but at the record's 4 ps step that figure moves by 0.2 to 0.6 step between windows even with EN high throughout, so the 0.1 step limit is not resolved (pending row wake-lo-on, design note *Trim-axis resolution of the mid-run power-down record*).

Both configurations end SIGNOFF PASS: the core's own (DRC, LVS, extraction, its trim reach row and its planted fault) and the models configuration, which caught its three planted faults. The run exited 0 in 31 min 26 s of wall time and 148.5 CPU minutes (user time of `time .ci/run`), over the aim of 30 minutes and just under the budget of 150 CPU minutes (pending row ci-time). The wake bench's two runs took 16 minutes each of that, and signoff started them about 13 minutes in. The machine ran slower that day than for the run at 495bb38 (19 min 7 s, 85.4 CPU minutes): `signoff sim signoff/enkdoubler20.toml wake --corner fast_hot`, run at 1818ce8 and at 5afd220 side by side, took 13 min 54 s and 14 min 23 s, where each of those runs took 10 minutes in CI then. The phase at the quad's pins, printed beside the quadrature row, reads 6.1, 2.6 and 10.0 deg at tt, slow_cold and fast_hot, and it leaves out node X's capacitance on the quad's side of the bench's sense wire. At the five crossings of the ranges (`make crossings` at e822cc2, doc/crossings.md, extracted core) every row of the dcop, pole, dac, top, kick and band benches held, the quadrature error from the output DC term at 7.97 deg worst (ss_hot); the crossings do not run the power or wake benches, and the Vce through wake-ups with the LO off on the ss and ff models is in doc/wake-vce.md.

Only a run whose last line is SIGNOFF PASS is signed off. `signoff/pending` lists the project's own items that are not met or not built, with their reasons. The datasheet (`doc/datasheet.md`) gives the figures by corner, the DC plan, the trim and noise figures and what the next stage sees at the output.

```
make top      # the top bench at tt, with its spur table
make check    # the test command that .ci/run calls: unit tests, tables, layout, signoff run on every configuration
```

## Getting started

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy, pytest, matplotlib and gdstk, a Python with KLayout's `klayout` module for the kit's PCells (`$PYTHON_EXE`, `/opt/eda/bin/python3` here), and `signoff`, the sign-off command installed on the design machines. `signoff` is the project's judge. It runs the benches at every corner and holds each figure to its row.

Both commands above set up a fresh clone through `make setup`, which installs numpy, matplotlib, pytest and gdstk with pip where one is missing, and stops unless `$PYTHON_EXE` has the `klayout` module and ngspice and `signoff` are on PATH. `make top` draws the core when `build/gds/core.gds` is missing or older than the layout scripts, runs the top bench at tt and prints its spur table. The top bench measures at its run's own input frequency (`make top SIMFLAGS="--at fin=9.5e9"`) and refuses one that leaves it fewer than 10 cycles. The trim and model benches run at 10 GHz only. `make check` runs the unit tests of the measurement code and of the tie reach check, rebuilds the sizing tables into `build/sizing`, builds the drawn core into `build/gds/core.gds` with its tie reach check and runs `signoff run` on every configuration in `signoff/`. `make layout` builds the core alone and `make layout-png` redraws `doc/img/core_layout.png` from it.

Records too long for CI are make targets that write into `doc/`, failures too:

| Target | Record | What it runs |
|---|---|---|
| `make crossings` | doc/crossings.md | each block's short bench at five crossings of the supply, temperature and process ranges |
| `make trim-compare` | doc/trim-compare.md | the trim search against a full sweep of every code, on the tt, ss and ff models at 27 C and 3.3 V |
| `make phase-budget` | doc/phase-budget.md | the quadrature error's shares by corner flag and by element, at slow_cold and fast_hot |
| `make rc-record` | doc/rc-record.md | the band bench with the drawn RF tracks' estimated resistance beside the capacitance-only run |
| `make rf-pair` | doc/rf-pair.md | the RF pair's mismatch factor along and across the trim axis for the model record, from top runs with 2% more area on one side |
| `make model-records` | doc/model-band.md, doc/trim-yield.md | the model over 9 to 11 GHz and the trim yield of 10,000 model dies, beside a whole sign-off run (RUN) |
| `make wake-vce` | doc/wake-vce.md | the largest npn13G2 Vce through wake-ups from EN through 1 kohm and supply ramps from 0 V with the LO off, at 3.465 V and both temperature ends on the tt, ss and ff models |
| `make power-records` | doc/power-down.md | the off current with the LO on, a power-down and wake-up in the middle of trimmed runs, slow and glitching EN edges, start-up, and the off state without self-heating |
| `make datasheet-plots` | doc/img | the datasheet's curves from the same run |

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | LO input, 0 dBm from 100 ohm differential, on-chip 100 ohm termination |
| OUTP, OUTN | out | 2f0 output into 100 ohm differential and 60 fF a side, common mode about VCC - 1.75 V |
| IREF | in | 100 uA sunk by the macro, from a bandgap voltage over an rppd resistor; with EN low the pin is open and sinks only leakage |
| EN | in | enable, 3.3 V CMOS: high (over 0.7 VCC) runs the macro, low (under 0.3 VCC) or floating powers it down; Schmitt trigger, weak pull-down |
| TRIM[4:0] | in | trim code, 3.3 V CMOS levels, static; 16 is the DAC midpoint; hold it while EN is low |
| VCC | supply | 3.135 to 3.465 V |
| VEE | supply | ground and substrate |

## Design

The RF pair runs 30 emitters a side at 73 uA an emitter. Each emitter is one of the kit's drawn npn13G2 cells (Nx=1, 0.07 by 0.9 um), because the kit's multi-emitter generators do not pass its DRC deck, so the pair is 60 units in one common-centroid array. The emitter inductors (1.0 nH, Q = 10, off core) bring its collector current near quadrature with the quad's switching. In small signal, with the LO off, the RF current passes -90 deg against the base drive at 9.5 to 10.0 GHz (pole bench), which the project's row pole_quadrature holds within 15 deg of -90 at 10 GHz. A cap_cmim divider (15 um series caps against 8 um to VEE) drives the bases. Each side has its own 2.2 mA tail sink, and C_T (3 pF, two antiparallel halves) joins the tails at RF only.

The quadrature error is read from the quad's output DC term: with i_RF at an angle phi to the switching, the quad's differential output carries (a1/2) abs(i_RF) cos(phi) of DC. L_E was chosen on that large-signal error. With the LO switching, node X presents about 20 ohm a side, so its capacitance forms a pole near the band that lags the current reaching the quad, and that lag grows with V_T over the tail current. The phase of i_RF at the quad's pins cannot see the part of node X beyond the bench's sense wire, and on the core drawn before it read 7.6 deg where the DC term read 16.8 deg. Node X's routing was therefore redrawn for capacitance (121 fF of wiring in all, from 220 fF), and L_E of 1.0 nH centres the range over the corners (design note *Quadrature error from the output DC term*). The pair of 30 units (60 before) halves both the RF devices' drift and their collector capacitance on node X (design note *Quadrature over corners on the drawn core*). On the present design a phase budget by corner flag and element puts the largest shares in the bias's 1/R and the hbt corner (`make phase-budget`, doc/phase-budget.md). The emitter nets' own wiring capacitance (about 105 fF a side) resonates with L_E near 15.5 GHz, so it raises the effective inductance at f0, and the 15/8 um divider pays that back in base swing (design note *Emitter node capacitance against a larger L_E*).

The LO reaches the quad through emitter followers (sixteen drawn units a side, 2 mA) and a 141 ohm rppd R_LS bypassed by 0.38 pF. The trim DAC sinks 1.1 uA units through R_LS, so one code step moves V(LOP, LON) by about 0.35 mV. The unit is a copy of IREF, which goes as 1/R_rppd, so the step tracks R_LS over process and temperature. The DAC's 4.4 uA reference copy is sixteen 2 um PMOS devices in four strings of four (design note *Trim step spread and the DAC reference copy*). A source follower drives the DAC's gate line from IDAC, with the reference units' drains as the sense node, so that the line comes up from empty in 0.73 to 0.90 us rather than 10 us (design note *Compensation of the DAC's reference follower*). The f0 null that the trim must reach is set mostly by the quad's mismatch, which at 10 GHz acts as about 2.3 times its static Vbe offset (design note *Trim search on a rail*). The production search reads code 16 from power-up, takes the die's trim axis from codes 16 and 24, and waits in proportion to each code step before it reads (design note *Trim search on the extracted core*).

The quad collectors feed a tank made of a centre-tapped spiral (two 0.50 nH halves with k = 0.5) and 340 ohm rppd loads (2 by 2.4 um), which pay back the 2f0 that the larger L_E costs. The coupled spiral shows node X's 2f0 common mode only a third of the differential inductance. The tank centre hangs one Vbe under VCC on eight units whose bases take VCC through 82 ohm, so the quad's resting Vce follows one Vbe over temperature instead of two, and the output followers' collectors hang one Vbe under VCC on 32 more (design notes *Tank centre one Vbe under VCC* and *Operating point with self-heated diodes on the supply*). Emitter followers of eight drawn units a side with 8 mA sinks drive the 100 ohm load.

Every bias copy from IREF is a cascoded mirror. The l = 1 um family (the RF tail sinks, the reference and its 100 uA copies) runs at 1 uA a square under 0.5 um cascodes whose gate line, NBC, is the top of 3.3 kohm of rppd that IREF crosses on its way to NBT, 0.335 V over NBT, so every main drain sits near 0.27 V. At wake-up NBC leads NBT, so no copy runs before its cascode is up and nothing overshoots (design note *The reference's cascode line at wake-up*). The PMOS copies (the follower and buffer feed and the DAC reference) have their own cascode line, a cascode-density diode on 0.25 V of rppd under VCC fed by a plain 40 uA copy of NBT. VBRF is an rppd drop and one Vbe of two drawn units under VCC, so the RF pair's Vce tracks the quad's. The follower's collector sits on a tap of that drop, 0.15 V over its base, so its Vce stays near one Vbe whatever it carries. The DC plan at the three corners is in the datasheet.

EN powers the macro down. A Schmitt trigger with thresholds near 0.37 and 0.63 of VCC and a weak pull-down reads it, so a floating pin reads low and a slow edge switches the bias once. With EN low a switch opens the IREF pin, the NMOS gate lines (NBT, NBC, NBE, NBEC, IDAC) are pulled to VEE and the PMOS lines to VCC, and the core's dummy diodes lose their feed (VDUM). Every current then stops at its root, and the followers' emitters, VBRF and the tank centre are left to their own followers, which hold them a few hundred mV under VCC. At wake-up the lines charge from IREF and their copies. The trim DAC's gate line holds about 30 pF and, fed by the DAC's 4.4 uA alone, took about 10 us to settle, so a follower inside the DAC drives it from a sense node on the reference units' drains, and a precharge follower lifts IDAC to 1.0 to 1.5 V at the edge (design note *Wake-up from power-down*). The trim code stays on its pins while the macro is off.

With EN low every npn13G2 sits at zero current, which is where the kit's HBT self-heating is known to stall a run. The operating point with EN low converges only through dynamic gmin stepping, so the power bench starts with EN high and takes it low in the transient. The self-heating model's NaN message appears once in on-state runs as well as in off ones, and with `selft=0` on every npn13G2 the power bench gave the same off current and wake-up to five figures at tt (schematic core, before the core was extracted with the follower). `make power-records` repeats that comparison at every corner on the extracted core (doc/power-down.md). The rows keep self-heating on.

## Benches

| Bench | What it runs |
|---|---|
| top | 10 GHz at 0 dBm, code 16, 4 ns at 1 ps steps (2 ns of settling, 20 cycles) |
| band | 9.5, 10 and 10.5 GHz in one deck, each as top; the quadrature error from the quad's output DC term (the tank inductors' and load resistors' DC, with a copy of the load resistor in the deck for its value at the corner), the phase at the quad's pins beside it, vce_max and the quad's base-collector peak over the band |
| trim | SAR at 27 C and 3.3 V in one transient at 1 ps steps whose code changes while it is paused, then the held code at the corner |
| dac | transient with the LO off in which the code counts up every 20 ns, V(LOP, LON) read at the end of each code |
| pole | AC of i_RF against the RF base drive, LO off |
| kick | 1 mA, 10 ps kicks at the input, differential and common mode, and a 0.1 V supply kick, at 2 ps steps |
| dcop | operating point of the DC plan |
| dacblock | trim DAC alone, 32 codes with LOP and LON held |
| core_trim | the core's own row: the DAC's reach at the quad bases with LOP and LON fed through R_LS-sized rppd |
| model | block runs at rest (operating point, AC, `.noise`), a quad run, the model, and one top transient with the trim axis and the model's code |
| power | LO off, code 31, 2 ns steps: EN low for 3 us, the current into VCC and IREF over its last 100 ns, then EN high and the wake-up; the largest Vce of every npn13G2 group over the whole record |
| wake | LO on, 0 dBm at 10 GHz, code 16, 4 ps steps: from the operating point with EN low, EN rises at 5 ns and the record runs 254 ns more and must end with VBRF and the supply current within 1% of the on-state operating point; the largest Vce of every npn13G2 group over the whole record |

Beside the locked rows, the models configuration holds the project's own: band_vce_max_hot and band_vce_max_cold keep every npn13G2 under 1.6 V over the band at 3.465 V (fast_hot's band run covers 125 C, one more band run at its models covers -40 C), quadrature_error_ss_cold_high and quadrature_error_ss_hot_low hold the quadrature error on slow_cold's models at -40 C and 3.465 V and at 125 C and 3.135 V, pole_quadrature holds the RF stage's small-signal phase at f0, power_down_current and wake_up hold the power-down mode, power_vce_max_hot and power_vce_max_cold keep every npn13G2 under 1.6 V at 3.465 V from the operating point through the power-down and the wake-up with the LO off, and wake_vce_max_hot and wake_vce_max_cold do the same through a wake-up with 0 dBm of LO on the input, each at 125 C and on fast_hot's models at -40 C.

Each ngspice run has one thread. In the CI run at b95b0fe, alone on 8 cores, the run folders' file times gave 32 s for the top bench at tt, 42 to 95 s for a trim sample at tt (55 s median, 1.72 top runs, against an aim of 1.6, pending row trim-cpu) and 53 to 87 s at the other corners. The power bench took 54 to 67 s a corner in `signoff sim` runs at a load of about five, before this run.

## Model

`enkdoubler20/model.py` explains the doubler from its blocks, and the model bench (`benches/model.py`) takes the block figures from simulations of the same netlist at the corner. There is no logic in this macro. The trim code is static on its pins, and the SAR is the production test's search, which the model drives as the trim bench does.

| Model part | Equation | Block figures |
|---|---|---|
| 2f0 power | P = (c abs(i_RF) abs(Z_T(2f0)))^2 / 2R_L | i_RF at f0 from AC of the top level at rest, the quad's conversion c from a quad run fed with that current, Z_T from a test current across the tank |
| quad switching | tanh(v_LO cos theta / 2V_T) = a1 cos theta + a3 cos 3 theta | V_LO from AC, V_T at the corner |
| quadrature error | sin(error) = 2 (i_dc - (a3/2) Re(i_RF3)) / (a1 abs(i_RF)), from i_dc = (a1/2) Re(i_RF); across the band the pin phase follows the AC run and the quad's switching delay (DC term against pin phase at 10 GHz) is held as a time | the tank's DC current and i_RF with its third harmonic in the top transient |
| f0 leak | k_LO (Vos + d_along Vos_RF + V_step (code - 15.5)) / V_LO along the trim axis, plus k_LO d_across Vos_RF / V_LO and an untrimmed part across it | k_LO from f0 at codes 16 and 31 against the DAC's operating points, Vos and the untrimmed part from f0 at code 16; the RF pair's factor d (LO-referred) from top runs with 2% more area on one side (`make rf-pair`) |
| noise floor (estimate) | output density at 2f0 plus the RF current's density at f0 and 3f0 through (a1/2)^2 and (a3/2)^2 | `.noise` at rest |
| wake-up | NBT slews C_NBT V_NBT / I_REF, then IDAC slews C_IDAC (V_IDAC - V_pre) / I_DAC and settles with tau = C / g to 0.2/31 of its current, tau ln(31 / 0.2); NBT's own settling to 1% is tau ln 100 | each line's level and feed from the operating point, C at 100 MHz for the slew and C and g at 10 kHz for the settling, from a test current into the line; V_pre is the precharge follower's gate less its threshold |
| power-down current | the current into VCC and IREF at the operating point with EN low | operating point |

At tt the model reads +1.71 dBm against +1.37 dBm from the top transient (model_agreement, 0.35 dB, CI run). On the same transient the output DC term gives 1.3 deg of quadrature error against 3.9 deg at the quad's pins, so the quad switches 0.70 ps after its base voltage (1.11 ps at slow_cold, 0.49 ps at fast_hot). Its wake-up reads 740, 988 and 554 ns at tt, slow_cold and fast_hot against 483, 752 and 449 ns from the power bench (`signoff sim signoff/enkdoubler20.toml model --corner tt,slow_cold,fast_hot` at 9aad07b, and the CI run at 495bb38), longer because it takes the precharge follower's threshold at its on-state body bias and lets the DAC's loop settle first-order from its whole I / g. The noise floor is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. `make model-records` runs the model bench at the three corners and at 27 C and 3.3 V beside a whole sign-off run and writes doc/model-band.md and doc/trim-yield.md.

## Drawn core

`make layout` builds `build/gds/core.gds`: `layout/trimdac.py` writes the DAC cell, the kit's PCells for the tail and cascode fingers, the MIM caps, the base resistors and the dummies' rhigh are written one at a time into `build/pcells/`, and `layout/core.py` places them with the kit's fixed npn13G2 and ptap1 cells and wires everything with explicit, mirrored wires. `layout/latchup.py` then reads the kit's latch-up rule LU.b part by part: every part of N+Activ in PWell within 20 um of a substrate tie, which the kit's deck judges only by whole polygon. It prints the largest distance, 17.70 um on the drawn core in the CI run at 5afd220, and fails the build above 20 um (design note *Substrate ties out of reach of long channels*). `signoff/core.toml` checks DRC, LVS and extraction on the cell and holds one row on it, the DAC's reach at the quad bases against 4.4 mV (the 5 mV trim range scaled by R_LS's share of the step).

![core layout](doc/img/core_layout.png)

| Array | Placement |
|---|---|
| RF pair | 5 rows of 12 units, ABBA along each row and BAAB on the next, a dummy at each row end (every dummy a diode on about 1 uA from the VDUM pin through an 80 kohm rhigh, emitter on VEE by metal; the bias block feeds VDUM from VCC through a switch that opens with EN low); odd rows are flipped so that facing rows share their collector and base tracks, which are 1.2 um wide on Metal3 and Metal4; collectors fed from straps over the middle of the array, emitters and bases from Metal5 spines |
| tail sinks, cascodes | one row below the array, each device drawn as two halves mirrored about the axis (sinks in 100 um fingers in the middle, cascodes in 110 um fingers at the ends), P and N interleaved; substrate tie columns up the gaps beside each cascode pair and between the middle sink halves |
| C_T | two antiparallel halves below the sinks, so that each tail carries one bottom plate |
| quad | 4 x 4 units, each device's four units on a diagonal, in a ring of dummies; collector spines innermost and set apart, every LO and emitter track across both collector spines, TKP and TKN changing slots from one collector channel to the next; 0.8 um emitter tracks onto spines doubled on Metal5 and TopMetal1 |
| divider, R_B | beside the RF array, mirrored; the ground caps return to the sinks' VEE by Metal2 |
| trim DAC | above the quad, turned so that its LOP and LON pins face the quad and sit on its axis; the unit array's rows 5 um apart, four gaps widened to 3 um for substrate tie rows, point-symmetric about its centre; the gate line's follower, its rppd sink and the 1.27 pF MIM on IDAC in the corner beside the switch drivers (design note *Compensation of the DAC's reference follower*) |

The cell is 224 by 453 um (101,560 um2 in signoff's figure, CI run at 5afd220). By the drawn widths and lengths each side carries 0.57 ohm on its emitters, 1.7 ohm on its RF collectors and 1.2 ohm on the quad's emitters (node X's routing is drawn for low capacitance first), and with those in series the band bench moves by at most 0.6 deg and 0.06 dB (`make rc-record`, doc/rc-record.md). What the quad's collectors couple to matters more than how much: TKP and TKN must see the same LO and node X tracks, or f0 and 3f0 leak into the tank (design notes *f0 and 3f0 from one-sided coupling in the quad* and *Series resistance of the RF array's tracks*).

## Planted faults

`tests/faults/quad_cross_swap.patch` swaps the quad's cross-coupling in the schematic and in the layout script alike, a slip that leaves every device biased and the layout matching its schematic but cancels the 2f0 product. Sign-off applies it to a copy of the project, rebuilds the core there and requires the function row to fail. `tests/faults/le_for_2f0.patch` sizes the emitter inductors for resonance at 20 GHz, a quarter of their value. The doubler still delivers 2f0, but the RF stage's -90 deg point moves to 16.5 to 18 GHz and its small-signal phase at 10 GHz to -50 to -58 deg, which the pole_quadrature row refuses, and the model's quadrature error moves with it. `tests/faults/quad_emitter_open.patch` leaves one quad unit's emitter unconnected in the layout script, and the core's sign-off requires LVS to fail. `tests/faults/dummy_feed_on_vcc.patch` ties the core's VDUM pin to VCC, as the dummy resistor was before the enable, so the thirty dummy diodes keep about 30 uA with EN low, which the power_down_current row refuses (30.1 uA at tt, `signoff sim ... power` on a patched copy). All four were caught in the CI run above.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, the top-level subcircuit and the lumped inductor models |
| `benches/` | ngspice decks, the trim search, the model bench, the post-processor and the scripts of the records outside CI |
| `enkdoubler20/` | measurement code (waveform reading, spurs, quadrature, settling, trim reach and SAR) and the model |
| `sizing/` | npn13G2 and sg13_hv tables, with the sweep that generates them |
| `layout/` | the core and trim DAC layout scripts, the PCell writer and the layout plot |
| `signoff/` | sign-off configuration, the project's copy of the locked limits, and the pending list |
| `tests/` | unit tests, their input files in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, design notes, records and plots (`doc/plots.py` draws the datasheet's curves) |

The reference for the topology is *Monolithic Millimeter-Wave Frequency Multipliers* (T. Fant, master's thesis, University of Padova, 2011), sections 3.3 and 5.3.
