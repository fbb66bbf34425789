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

The figures below come from the CI run at commit 4345306, whose figures the README's run at 140cf14 repeats, one `signoff run` of `signoff/enkdoubler20.toml` on the extracted core with the bias, level shifter and buffer as schematic. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.135 V, -40 C, wcs passives and HBT) and fast_hot (ff, 3.465 V, 125 C, bcs). Where the row has samples, the range covers 10 fixed-seed mismatch samples.

| Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| 2f0 power at 10 GHz (dBm) | -4 min | +0.71 | +1.58 | -1.54 | extracted core |
| 2f0 power, worst over 9.5 to 10.5 GHz (dBm) | -4 min | +0.03 | +0.80 | -2.12 | extracted core |
| 2f0 flatness over the band (dB) | 2 max | 1.03 | 1.30 | 0.86 | extracted core |
| 3f0 suppression, worst over the band (dBc) | 30 min | 55.5 | 57.2 | 54.5 | extracted core |
| Quadrature error, worst over the band (deg) | 10 max | 5.2 | 12.4 | 10.5 | extracted core |
| f0 suppression after trim (dBc) | 35 min | 53.6 to 74.1 | 56.5 to 63.9 | 50.9 to 64.9 | extracted core, 10 samples |
| f0 suppression before trim, code 16 (dBc) | | 41.7 to 58.6 | 43.5 to 58.1 | 39.7 to 54.8 | extracted core, 10 samples |
| Trim range, LO-referred (mV) | 5 min | 5.42 to 5.72 | 5.30 to 5.63 | 5.57 to 5.82 | extracted core, 10 samples |
| Largest trim step (mV) | 0.4 max | 0.355 to 0.372 | 0.348 to 0.366 | 0.365 to 0.379 | extracted core, 10 samples |
| Supply current (mA) | 35 max | 25.1 | | | extracted core |
| Largest Vce at 3.465 V, -40 and 125 C (V) | 1.6 max | 1.561 | 1.549 | 1.577 | extracted core |
| RF pole Q | 0.7 max | 0.47 | 0.44 | 0.51 | extracted core |
| Kick settling (ns) | 1 max | 0.42 | 0.43 | 0.42 | extracted core |
| 2f0 power at 10 GHz, model against transistors (dB) | 1 max | 0.49 | 0.34 | 0.09 | model |

The quadrature error misses its 10 deg limit at slow_cold (10.5 GHz) and fast_hot (9.5 GHz). The RF current's large-signal phase moves by about 14 deg between those corners, and no value of L_E holds both ends. The row stays on the project's pending list with its three recorded attempts (design note *Quadrature over corners on the drawn core*). Note that a quadrature error costs little 2f0 power. It shows up as a DC term at the quad's output, which the tank does not pass.

The model row at slow_cold and fast_hot comes from `make model-records` (doc/model-band.md), since sign-off holds the model to the transistors at tt only.

## Curves

2f0 power and quadrature error against input frequency, from the band bench of the CI run (points, extracted core) with the model's sweep over 9 to 11 GHz (lines, `make model-records`):

![2f0 power against input frequency](img/band_p2f0.png)

![Quadrature error against input frequency](img/band_quadrature.png)

f0 suppression over the mismatch samples at each corner, at code 16 and after the production trim at 27 C and 3.3 V with the code held at the corner:

![f0 suppression before and after trim](img/f0_trim.png)

The trim transfer, V(LOP, LON) against code with the LO off, every sample at the three corners:

![Trim transfer](img/trim_transfer.png)

The response to a 1 mA, 10 ps differential kick at the input with the input source at zero:

![Kick response](img/kick.png)

The output spectrum at tt, 10 GHz input and code 16:

![Output spectrum](img/spectrum_tt.png)

## Trim

The f0 leak has two parts. The part from the LO port's offset is k_LO (Vos + V_step (code - 15.5)) / V_LO of the 2f0 level at the quad, and the tank passes f0 about 9 dB below 2f0. Hard switching gives k_LO = 1.5, and the model bench reads 1.25 to 1.40 from the trim axis of the transistors. The part across the trim axis (in phase with the LO) is not trimmed and must meet the limit untrimmed. Over the sign-off samples it is 58 to 61 dBc RMS.

The production test runs a successive-approximation search at 27 C and 3.3 V on the sign of the f0 output component along the trim axis, which each die's own codes 16 and 24 give. The DAC settles within 0.3 code 2 ns after its worst code step and much faster after the small steps that end a search, so the test waits in proportion to each step before it reads f0. On the extracted core the search ends on the best code of full-length runs in every sample checked, three on the tt models and one each on the ss and ff models (doc/trim-compare.md).

Over 10,000 model dies a corner (doc/trim-yield.md), with the LO offset drawn from the block statistics (quad and followers at their dynamic factors, 3.42 mV at 1 sigma), 12 to 15% of dies end on a rail and one die at fast_hot ends below 35 dBc after trim (33.5 dBc). With the offset spread of the sign-off samples themselves (2.9 to 3.2 mV at the null, now read on settled outputs), 7 to 12% end on a rail and every die meets the limit, the worst at 35.7 dBc. The trim range is therefore the figure to watch in production.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise floor here is an estimate from `.noise` runs of the blocks at rest. The model adds the output's own density at 2f0 to the RF current's density at f0 and 3f0, converted to 2f0 by the switching quad. At tt it puts the floor that the doubler adds at -142 dBc/Hz (-144 at slow_cold and -140 at fast_hot). An ideal doubler raises the input's phase noise by 6 dB, which for the thermal floor of a 0 dBm source is -171 dBc/Hz at 2f0, so far from the carrier the doubler's own floor dominates.

## Driving the next stage

The output is a differential pair of emitter followers. Its common mode follows the tank centre down by two Vbe, so it moves with temperature and supply.

| Figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| Output common mode with the signal on (V) | 1.56 | 1.35 | 1.80 | extracted core, top bench of the CI run |
| Output common mode at rest (V) | 1.55 | 1.33 | 1.79 | model bench, operating point (`make model-records`) |
| Differential source impedance at 20 GHz (ohm) | 25 + j21 | 30 + j20 | 22 + j20 | model bench, AC (`make model-records`) |
| 2f0 at 10 GHz into 100 ohm and 60 fF a side (dBm) | +0.71 | +1.58 | -1.54 | extracted core, top bench of the CI run |
| 2f0, worst over 9.5 to 10.5 GHz (dBm) | +0.03 | +0.80 | -2.12 | extracted core, band bench of the CI run |

The source impedance is inductive, as usual for emitter followers at this frequency, and the next stage's input capacitance (60 fF a side here) resonates with it well above 40 GHz.

## Layout

The RF pair, the quad and the trim DAC are drawn as one cell, `core` (215 by 461 um), built by `make layout` from a gdstk script and the kit's cells. Bias, level shifter and output buffer stay schematic, and the inductors are lumped models outside the core. DRC, LVS and capacitance extraction run on the core in `signoff/core.toml`.

![Core layout](img/core_layout.png)
