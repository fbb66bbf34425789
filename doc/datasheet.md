# enkdoubler20 datasheet

enkdoubler20 is a frequency-doubler hard macro on IHP SG13G2 for an automotive radar transceiver. It takes a 9.5 to 10.5 GHz differential LO at 0 dBm and delivers the second harmonic, 19 to 21 GHz, into the 100 ohm input of the next multiplier. One Gilbert cell is driven on both ports by the same input. Emitter inductors that resonate with the RF pair's base-emitter capacitance put the RF current in quadrature with the LO, so the quad's output is rich in 2f0 and nearly free of DC. A 5-bit trim DAC, set once in production, nulls the f0 leak from the LO port's offset.

```
              +-- C_RF divider --> rfpair --(XP, XN)--> quad --(TKP, TKN)--> tank --> outbuf --> OUTP, OUTN
INP, INN -> term                     |  L_E, off core        ^ LOP, LON
              +-- C_LO --> loshift --+-----------------------+
                                     trimdac (sinks through R_LS)  <-- TRIM[4:0]
IREF -> bias -> tail sinks, follower sinks, VBRF, trim DAC reference
```

The macro contains no logic. The trim code is static on its pins, and the successive-approximation search that picks it belongs to the production test.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VCC | 3.135 | 3.3 | 3.465 | V |
| Temperature | -40 | 27 | 125 | C |
| Input frequency | 9.5 | 10 | 10.5 | GHz |
| Input power, 100 ohm differential | | 0 | | dBm |
| Reference current into IREF | | 100 | | uA |
| Load, differential | | 100 ohm and 60 fF a side | | |

## Ports

| Port | Direction | Description | Limits |
|---|---|---|---|
| INP, INN | in | LO input, on-chip 100 ohm termination to a decoupled centre tap | 0 dBm from 100 ohm differential |
| OUTP, OUTN | out | 2f0 output from emitter followers with 8 mA sinks | 100 ohm differential load, 60 fF a side |
| IREF | in | bias reference, sunk by the macro | 100 uA from a bandgap voltage over an rppd resistor, so that the trim step tracks R_LS |
| T4 to T0 (TRIM[4:0]) | in | trim code, static | 3.3 V CMOS levels; code 16 is the DAC midpoint |
| VCC | supply | | 3.135 to 3.465 V, 25 mA typical |
| VEE | supply | ground and substrate | |

## Results

The figures below come from the CI run at commit b8581fd (the same as at ce82a36 and 5a84f3b), one `signoff run` of `signoff/enkdoubler20.toml` on the extracted core with the bias, level shifter and buffer as schematic. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.135 V, -40 C, wcs passives and HBT) and fast_hot (ff, 3.465 V, 125 C, bcs). Where the row has samples, the range covers the fixed-seed mismatch samples that ran.

| Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| 2f0 power at 10 GHz (dBm) | -4 min | +2.43 | +3.03 | +0.89 | extracted core |
| 2f0 power, worst over 9.5 to 10.5 GHz (dBm) | -4 min | +2.14 | +2.65 | +0.60 | extracted core |
| 2f0 flatness over the band (dB) | 2 max | 0.29 | 0.38 | 0.29 | extracted core |
| 3f0 suppression, worst over the band (dBc) | 30 min | 50.7 | 52.9 | 49.5 | extracted core |
| Quadrature error, worst over the band (deg) | 10 max | 2.8 | 7.6 | 7.7 | extracted core |
| f0 suppression after trim (dBc) | 35 min | 56.1 to 79.4 | 62.5 (1 of 10 samples ran) | not measured | extracted core, 10 samples |
| f0 suppression before trim, code 16 (dBc) | | 44.9 to 68.6 | 54.0 (1 of 10) | not measured | extracted core, 10 samples |
| Trim range, LO-referred (mV) | 5 min | 5.36 to 5.65 | 5.22 to 5.55 | not measured | extracted core, 10 samples |
| Largest trim step (mV) | 0.4 max | 0.350 to 0.367 | 0.342 to 0.360 | not measured | extracted core, 10 samples |
| Supply current (mA) | 35 max | 25.1 | | | extracted core |
| Largest Vce at 3.465 V, -40 and 125 C (V) | 1.6 max | 1.233 | 1.245 | 1.270 | extracted core |
| Largest Vce over the band at 3.465 V, -40 and 125 C (V) | 1.6 max | | | 1.272 | extracted core |
| Largest quad base-collector forward bias over the band (V) | | 0.63 | 0.67 | 0.56 | extracted core |
| RF pole Q | 0.7 max | 0.34 | 0.32 | 0.38 | extracted core |
| RF stage phase at 10 GHz, small signal (deg) | -105 to -75 | -92.1 | -93.2 | -91.3 | extracted core |
| Kick settling (ns) | 1 max | 0.48 | 0.49 | 0.47 | extracted core |
| 2f0 power at 10 GHz, model against transistors (dB) | 1 max | 0.21 | | | model |

The trim rows are not measured at slow_cold and fast_hot. The trim search chooses its code at 27 C on those corners' models, and there, as in the dac bench's samples at fast_hot, the operating point fails on a singular matrix at one of the core's dummy npn13G2 units, which carry no current. The row stands on the project's pending list with the fix (design note *Operating point at 27 C with the dummies at zero power*). The stretch rows read +0.60 dBm of 2f0 at worst (met) and 56.1 dBc of f0 at tt.

At the five crossings of the ranges (`make crossings`, doc/crossings.md) every row holds: quadrature error 7.6 deg, flatness 1.28 dB (ss_hot), 2f0 +0.53 dBm and vce_max 1.272 V at worst.

## DC plan

The operating point with the input off and code 16, from `signoff sim signoff/enkdoubler20.toml dcop --corner tt,slow_cold,fast_hot` (the core's DC levels do not depend on its extracted capacitance).

| Node (V) | slow_cold, 3.135 V, -40 C | tt, 3.3 V, 27 C | fast_hot, 3.465 V, 125 C |
|---|---|---|---|
| follower base | 3.133 | 3.298 | 3.463 |
| quad base (LOP) | 2.269 | 2.499 | 2.765 |
| quad emitters (X) | 1.383 | 1.676 | 2.040 |
| RF base | 1.368 | 1.589 | 1.842 |
| RF emitter | 0.517 | 0.808 | 1.170 |
| tail node | 0.506 | 0.796 | 1.157 |
| tank centre | 2.226 | 2.451 | 2.708 |
| output (OUTP) | 1.272 | 1.552 | 1.892 |
| quad resting Vce | 0.84 | 0.78 | 0.67 |
| idle supply current (mA) | 21.7 | 25.1 | 29.1 |

The tank centre and the output followers' collectors hang one Vbe under VCC, so the quad's resting Vce follows one Vbe over temperature. The RF tail cascodes are tightest at slow_cold, where the tail node sits at 0.506 V over a sink drain held near 0.26 V.

## Curves

The band, trim, kick and spectrum curves are drawn by `make datasheet-plots` from a whole sign-off run, and doc/plots.py refuses a run with a row missing. In the CI run the trim rows have no value at slow_cold and fast_hot (see Results), so the curves were not redrawn for this design, and those of the previous design have been taken out rather than shown against the new figures. The tables above hold the figures by corner.

## Trim

The f0 leak has two parts. The part from the LO port's offset is k_LO (Vos + V_step (code - 15.5)) / V_LO of the 2f0 level at the quad, and hard switching gives k_LO = 1.5. The part across the trim axis (in phase with the LO) comes mostly from the RF pair's own offset, is not trimmed, and must meet the limit untrimmed.

The production test runs a successive-approximation search at 27 C and 3.3 V on the sign of the f0 output component along the trim axis, which each die's own codes 16 and 24 give. The DAC settles within 0.3 code 2 ns after its worst code step and much faster after the small steps that end a search, so the test waits in proportion to each step before it reads f0.

On the extracted core the search ends on the best code of full-length runs in tt samples 1 and 9 and slow_cold sample 4 at 27 C and 3.3 V (doc/trim-compare.md). In tt sample 3 one code of the full sweep and in fast_hot sample 4 the search itself lost the operating point on the core's zero-power dummies. For the same reason the model's trim yield of 10,000 dies a corner could not be drawn on this design (doc/trim-yield.md). At tt the model bench reads k_LO = 1.36 from the trim axis of the transistors, and the part of the f0 leak across the axis leaves 60.5 dBc at code 16 (model records, tt).

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise floor here is an estimate from `.noise` runs of the blocks at rest. The model adds the output's own density at 2f0 to the RF current's density at f0 and 3f0, converted to 2f0 by the switching quad. At tt it puts the floor that the doubler adds at -144.6 dBc/Hz (-146.3 at slow_cold and -142.5 at fast_hot), from the model records beside the CI run at ce82a36. An ideal doubler raises the input's phase noise by 6 dB, which for the thermal floor of a 0 dBm source is -171 dBc/Hz at 2f0, so far from the carrier the doubler's own floor dominates.

## Driving the next stage

The output is a differential pair of emitter followers. Its common mode sits two Vbe under VCC (the tank centre's and the follower's), so it moves with temperature and supply.

| Figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| Output common mode at rest (V) | 1.55 | 1.28 | 1.90 | model bench, operating point (`make model-records`) |
| Differential source impedance at 20 GHz (ohm) | 15 + j22 | 19 + j24 | 13 + j20 | model bench, AC (`make model-records`) |
| 2f0 at 10 GHz into 100 ohm and 60 fF a side (dBm) | +2.43 | +3.03 | +0.89 | extracted core, top bench of the CI run |
| 2f0, worst over 9.5 to 10.5 GHz (dBm) | +2.14 | +2.65 | +0.60 | extracted core, band bench of the CI run |

The source impedance is inductive, as usual for emitter followers at this frequency.

## Layout

The RF pair, the quad and the trim DAC are drawn as one cell, `core` (216 by 461 um), built by `make layout` from a gdstk script and the kit's cells. Bias, level shifter and output buffer stay schematic, and the inductors are lumped models outside the core. DRC, LVS and capacitance extraction run on the core in `signoff/core.toml`.

![Core layout](img/core_layout.png)
