# enkdoubler20 datasheet

enkdoubler20 is a frequency-doubler hard macro on IHP SG13G2 for an automotive radar transceiver. It takes a 9.5 to 10.5 GHz differential LO at 0 dBm and delivers the second harmonic, 19 to 21 GHz, into the 100 ohm input of the next multiplier. One Gilbert cell is driven on both ports by the same input. Emitter inductors that resonate with the RF pair's base-emitter capacitance put the RF current in quadrature with the quad's switching, so the quad's output is rich in 2f0 and nearly free of DC. A 5-bit trim DAC, set once in production, nulls the f0 leak from the LO port's offset.

```
              +-- C_RF divider --> rfpair --(XP, XN)--> quad --(TKP, TKN)--> tank --> outbuf --> OUTP, OUTN
INP, INN -> term                     |  L_E, off core        ^ LOP, LON
              +-- C_LO --> loshift --+-----------------------+
                                     trimdac (sinks through R_LS)  <-- TRIM[4:0]
IREF -> bias -> tail sinks, follower sinks, VBRF, trim DAC reference, dummy feed
EN ---> bias (Schmitt trigger; low takes every line to its rail and opens IREF)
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
| IREF | in | bias reference, sunk by the macro; open with EN low | 100 uA from a bandgap voltage over an rppd resistor, so that the trim step tracks R_LS |
| EN | in | enable, Schmitt trigger with a weak pull-down; floating reads low | 3.3 V CMOS levels, VEE - 0.3 V to VCC + 0.3 V |
| T4 to T0 (TRIM[4:0]) | in | trim code, static, held through power-down | 3.3 V CMOS levels; code 16 is the DAC midpoint |
| VCC | supply | | 3.135 to 3.465 V, 25.5 mA typical, 0.1 uA with EN low |
| VEE | supply | ground and substrate | |

## Results

The figures below come from the CI run at commit 5afd220 (the curves' runs are named under Curves), one `signoff run` of `signoff/enkdoubler20.toml` on the extracted core with the bias, level shifter and buffer as schematic, which ended SIGNOFF PASS. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.135 V, -40 C, wcs passives and HBT) and fast_hot (ff, 3.465 V, 125 C, bcs). Where the row has samples, the range covers the 10 fixed-seed mismatch samples of each corner.

| Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| 2f0 power at 10 GHz (dBm) | -4 min | +1.37 | +2.37 | -0.25 | extracted core |
| 2f0 power, worst over 9.5 to 10.5 GHz (dBm) | -4 min | +1.06 | +1.89 | -0.54 | extracted core |
| 2f0 flatness over the band (dB) | 2 max | 0.31 | 0.47 | 0.29 | extracted core |
| 3f0 suppression, worst over the band (dBc) | 30 min | 48.0 | 47.3 | 49.5 | extracted core |
| Quadrature error from the output DC term, worst over the band (deg) | 10 max | 3.5 | 7.1 | 8.0 | extracted core |
| Phase of i_RF at the quad's pins off quadrature, worst over the band (deg) | | 6.1 | 2.6 | 10.0 | extracted core |
| f0 suppression after trim (dBc) | 35 min | 56.9 to 75.6 | 51.7 to 72.4 | 55.9 to 71.7 | extracted core, 10 samples |
| f0 suppression before trim, code 16 (dBc) | | 47.3 to 58.3 | 49.2 to 73.5 | 44.7 to 54.4 | extracted core, 10 samples |
| Trim range, LO-referred (mV) | 5 min | 5.46 to 5.58 | 5.34 to 5.46 | 5.61 to 5.72 | extracted core, 10 samples |
| Largest trim step (mV) | 0.4 max | 0.358 to 0.367 | 0.349 to 0.357 | 0.373 to 0.381 | extracted core, 10 samples |
| Supply current (mA) | 35 max | 25.5 | | | extracted core |
| Largest Vce at 3.465 V, -40 and 125 C, LO on, steady state (V) | 1.6 max | 1.251 | 1.218 | 1.279 | extracted core |
| Largest Vce over the band at 3.465 V, -40 and 125 C, LO on, steady state (V) | 1.6 max | | | 1.279 | extracted core |
| Largest Vce through the power-down and the wake-up at 3.465 V, -40 and 125 C, LO off (V) | 1.6 max | | | 1.088 | extracted core, own rows |
| Largest Vce through the wake-up at 3.465 V, -40 and 125 C, LO on (V) | 1.6 max | | | 1.230 | extracted core, own rows |
| Largest quad base-collector forward bias over the band (V) | | 0.59 | 0.64 | 0.53 | extracted core |
| RF pole Q | 0.7 max | 0.27 | 0.26 | 0.29 | extracted core |
| RF stage phase at 10 GHz, small signal (deg) | -105 to -75 | -90.7 | -91.6 | -89.9 | extracted core |
| Kick settling (ns) | 1 max | 0.48 | 0.50 | 0.47 | extracted core |
| 2f0 power at 10 GHz, model against transistors (dB) | 1 max | 0.35 | | | model |
| Current with EN low, 3 us after EN falls (uA) | 10 max | 0.11 | 0.09 | 0.18 | extracted core, own row |
| Wake-up after EN rises (ns) | 1000 max | 543 | 735 | 457 | extracted core, own row |

The quadrature error is read from the quad's output DC term, which the RF current makes with the quad's switching, so the quad's own delay behind its base voltage is counted. The phase at the pins is printed for comparison and carries no limit. On slow_cold's models the quadrature error reads 6.8 deg at -40 C and 3.465 V and 7.97 deg at 125 C and 3.135 V (own rows). The stretch rows read -0.54 dBm of 2f0 and 51.7 dBc of f0 after trim at worst, both met. The first two Vce rows come from the top and band benches with the LO on, read over their last 20 cycles in the steady state. The third comes from the power bench, read over its whole record with the LO off: the operating point, 3 us with EN low and the wake-up. The fourth comes from the wake bench, with 0 dBm of LO at 10 GHz on the input: from the operating point with EN low, EN rises at 5 ns, and the record runs until VBRF and the supply current are back within 1% of the on state. At -40 C its figure is the output followers' steady-state peak, which that bench's reltol of 1e-3 reads 39 mV under reltol 1e-4 (a copy of the run at reltol 1e-4 at 495bb38, whose wake bench printed the same figures, ngspice alone); the first two rows hold it at reltol 1e-4.

At the five crossings of the ranges (`make crossings` at e822cc2, doc/crossings.md, extracted core) every row of the benches run there held, with EN high: quadrature error from the output DC term 7.97 deg (ss_hot), flatness 1.58 dB (ss_hot), 2f0 -0.60 dBm (ff_hot_low) and vce_max 1.281 V at worst. The crossings run the dcop, pole, dac, top, kick and band benches, not the power or wake benches; the largest Vce through wake-ups and supply ramps on the tt, ss and ff models at both temperature ends and 3.465 V is in the power-down section.

## DC plan

The operating point with the input off and code 16, from `signoff sim signoff/enkdoubler20.toml dcop --corner tt,slow_cold,fast_hot --out build/sim-dcop` at commit 0bf0b82, on the extracted core with the schematic bias, level shifter and buffer.

| Node (V) | slow_cold, 3.135 V, -40 C | tt, 3.3 V, 27 C | fast_hot, 3.465 V, 125 C |
|---|---|---|---|
| follower base | 3.133 | 3.298 | 3.463 |
| quad base (LOP) | 2.269 | 2.499 | 2.765 |
| quad emitters (X) | 1.383 | 1.676 | 2.040 |
| RF base | 1.377 | 1.594 | 1.833 |
| RF emitter | 0.525 | 0.813 | 1.161 |
| tail node | 0.513 | 0.799 | 1.146 |
| tank centre | 2.225 | 2.451 | 2.708 |
| output (OUTP) | 1.275 | 1.554 | 1.895 |
| quad resting Vce | 0.84 | 0.77 | 0.67 |
| idle supply current (mA) | 22.2 | 25.5 | 29.5 |

The tank centre and the output followers' collectors hang one Vbe under VCC, on units whose bases take VCC through a small rppd, so the quad's resting Vce follows one Vbe over temperature. The core's 30 dummy units draw about 30 uA of the idle current at tt as diodes on DUM, and the trim DAC's gate line follower about 270 uA. The RF tail cascodes are tightest at slow_cold, where the tail node sits at 0.513 V over a sink drain held near 0.26 V.

## Curves

The two band curves are drawn by `make datasheet-plots RUN=...` from the folders of the CI run at c1fb7cf, before NBC's resistor, whose band bench printed this design's figures to the digits of the results table, and the model's sweep of `make model-records` beside the CI run at b95b0fe, whose design differs from c1fb7cf's only in VBRF's follower and its sink. The other curves are drawn by `python3 doc/plots.py` from the folders of the CI run at 5afd220. 2f0 power and quadrature error against input frequency, from the band bench (points, extracted core) with the model's sweep over 9 to 11 GHz (lines, model):

![2f0 power against input frequency](img/band_p2f0.png)

![Quadrature error against input frequency](img/band_quadrature.png)

f0 suppression over the mismatch samples at each corner, at code 16 and after the production trim at 27 C and 3.3 V with the code held at the corner (extracted core):

![f0 suppression before and after trim](img/f0_trim.png)

The trim transfer, V(LOP, LON) against code with the LO off, every sample at the three corners (extracted core):

![Trim transfer](img/trim_transfer.png)

The response to a 1 mA, 10 ps differential kick at the input with the input source at zero (extracted core):

![Kick response](img/kick.png)

The output spectrum at tt, 10 GHz input and code 16 (extracted core):

![Output spectrum](img/spectrum_tt.png)

## Trim

The f0 leak has two parts. The part from the LO port's offset is k_LO (Vos + V_step (code - 15.5)) / V_LO of the 2f0 level at the quad, and hard switching gives k_LO = 1.5. The part across the trim axis (in phase with the LO) comes mostly from the RF pair's own offset, is not trimmed, and must meet the limit untrimmed.

The production test runs a successive-approximation search at 27 C and 3.3 V on the sign of the f0 output component along the trim axis, which each die's own codes 16 and 24 give. The DAC settles within 0.3 code 2 ns after its worst code step and much faster after the small steps that end a search, so the test waits in proportion to each step before it reads f0.

On the extracted core the search ends on the best code of full-length runs in tt sample 1, slow_cold sample 4 and fast_hot sample 4, and one code from it in tt samples 3 and 9, at 27 C and 3.3 V (`make trim-compare`, doc/trim-compare.md, run at commit 968cc12, before node X's redraw and the enable); every one passes. tt sample 3 ends on code 1, one code from the rail, where its f0 reads 69.7 dBc. Over 10,000 model dies a corner, trimmed by the same search (`make model-records`, doc/trim-yield.md), none reads below 35 dBc after trim; the worst reads 37.7 dBc at fast_hot with the block statistics. 9.5 to 11.3% of the dies end on a rail with the block statistics and 2.6 to 5.8% with the spread of the sign-off samples (2.42 to 2.67 mV), against an aim of 1%. The quad's mismatch, at 2.3 times its static offset at 10 GHz, is most of the null's 3.23 mV spread at 1 sigma; the RF pair adds 0.39 mV along the axis (`make rf-pair`, doc/rf-pair.md). At tt the model bench reads k_LO = 1.41 from the trim axis of the transistors, and the f0 leak at code 16 leaves 71.0 dBc (model records, tt).

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise floor here is an estimate from `.noise` runs of the blocks at rest. The model adds the output's own density at 2f0 to the RF current's density at f0 and 3f0, converted to 2f0 by the switching quad. At tt it puts the floor that the doubler adds at -142.6 dBc/Hz (-144.2 at slow_cold and -140.6 at fast_hot), from the model records beside the CI run at b95b0fe. An ideal doubler raises the input's phase noise by 6 dB, which for the thermal floor of a 0 dBm source is -171 dBc/Hz at 2f0, so far from the carrier the doubler's own floor dominates.

## Driving the next stage

The output is a differential pair of emitter followers. Its common mode sits two Vbe under VCC (the tank centre's and the follower's), so it moves with temperature and supply.

| Figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| Output common mode at rest (V) | 1.55 | 1.27 | 1.89 | model bench, operating point (`make model-records`) |
| Differential source impedance at 20 GHz (ohm) | 14 + j24 | 18 + j26 | 11 + j22 | model bench, AC (`make model-records`) |
| 2f0 at 10 GHz into 100 ohm and 60 fF a side (dBm) | +1.37 | +2.37 | -0.25 | extracted core, top bench of the CI run |
| 2f0, worst over 9.5 to 10.5 GHz (dBm) | +1.06 | +1.89 | -0.54 | extracted core, band bench of the CI run |

The source impedance is inductive, as usual for emitter followers at this frequency.

## Power-down mode

EN low powers the macro down between frames. The Schmitt trigger on EN opens a switch in series with the IREF pin and pulls every bias line to its rail, so the tails, the followers, the buffer, the DAC, VBRF's follower and the core's dummy diodes all stop at once. The trim code stays on its pins. After a 300 ns power-down in the middle of a trimmed run with the LO on, 2f0 returned within 0.002 dB and f0 stayed at 56.7 dBc or better in the three samples that ran, and f0's part along the trim axis read within the spread that the record's 4 ps step leaves between windows, 0.2 to 0.6 step, which does not resolve the 0.1 step limit (`make power-records` at 0398704, beside the CI run at a82b2c5, on the design before node X's redraw, the follower's tap and NBC's resistor; the later records leave these runs out).

| Figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| Current into VCC and IREF, EN low, 3 us after EN falls (uA) | 0.11 | 0.09 | 0.18 | power bench, LO off (row power_down_current, 10 uA max) |
| Wake-up, EN rising to every bias current within 1% and the DAC within 0.1 code (ns) | 543 | 735 | 457 | power bench, code 31, LO off (row wake_up, 1 us max) |
| Current once every node has charged, EN low (uA) | 0.004 | 0.004 | 0.070 | model bench, operating point with EN low |
| Wake-up from the model (ns) | 740 | 989 | 554 | model bench, the lines' slew and first-order settling |
| Peak supply current during the wake-up (mA) | 25.5 | 22.2 | 29.6 | power bench, at most 0.11% over the settled current: the tails and the DAC reference rise to their levels without overshoot |

No bias line overshoots at wake-up. NBC, the cascode line, is the top of a resistor that IREF crosses on its way to NBT, so it leads NBT, and every copy's cascode is up before its gate line (design note *The reference's cascode line at wake-up*). With the LO off, through the power-down and the wake-up from EN at 3.465 V, the largest collector-emitter voltage of any npn13G2 is 1.061 V at fast_hot and 1.088 V on its models at -40 C, on the output followers about 95 ns after EN rises, against 1.6 V (power bench, rows power_vce_max_hot and power_vce_max_cold); every other group, VBRF's follower and the RF pair among them, peaks at its on-state level. On the tt, ss and ff models at -40 and 125 C and 3.465 V, with the LO off and EN from a source on 1 ns edges, through 1 kohm on 10 ns and 1 us edges, and with VCC ramped from 0 V over 20 ns and 1 us with EN and the code pins on VCC, every group stays under 1.2 V and every run ends at the bench's settled tail current and VBRF (`make wake-vce` at 52c3a40, doc/wake-vce.md, 30 of 30 runs, extracted core).

With 0 dBm of LO at 10 GHz on the input, woken from the operating point with EN low, the largest Vce is 1.117 V at fast_hot (the RF pair) and 1.230 V on its models at -40 C (the output followers), each the on-state level at the end of the record, against 1.6 V (wake bench, rows wake_vce_max_hot and wake_vce_max_cold). That bench's reltol of 1e-3 reads the RF pair within 2 mV of reltol 1e-4 and the output followers' steady-state peak up to 39 mV low (copies of its two runs at reltol 1e-4 at 495bb38, whose wake bench printed the same figures, ngspice alone, extracted core); the top and band benches hold that steady state at 1.279 V.

| EN | Min | Max | Note |
|---|---|---|---|
| High, macro on | 0.7 VCC | VCC + 0.3 V | the trigger switches on near 0.63 VCC |
| Low, macro off | VEE - 0.3 V | 0.3 VCC | the trigger switches off near 0.37 VCC; a floating pin reads low, and so does one leaking to VCC through 1 Mohm (0.68 to 1.07 V) |
| Input current, EN high | | 4.1 uA | the weak pull-down, 3.5 to 4.1 uA over the corners |

The thresholds come from a 1 us EN ramp up and down on the schematic bias block alone, and the input currents from its operating points at the three corners (ngspice on the bias block with the corners' model headers, not a signoff bench).

EN above VCC + 0.3 V or below VEE - 0.3 V is outside the rating. With EN low the IREF pin sinks only leakage, so the system's reference may stay on, and its output rises to the top of its own compliance (the benches model it 0.1 V under VCC). EN held at half of VCC leaves the macro in a defined state, off when EN came from below and on when it came from above, and with EN at half VCC from below it draws 0.11 to 0.12 mA through the trigger's input stage. A 1 us edge switches the bias exactly once, and a 3 ns glitch either way returns the bias to its prior state (`make power-records`, doc/power-down.md).

The RF and LO inputs may carry the LO while the macro is off. With 0 dBm at 10 GHz on the input and EN low, the current into VCC and IREF falls from 121 to 134 uA 10 ns after EN falls, as the followers and the quad peak-detect the LO into their emitter nodes, to 0.34 to 0.49 uA after 1 us, and it is still falling there. The LO then forward-biases the RF pair's base-collector junction by up to 0.58 V (slow_cold), which the on state keeps reverse-biased, because VBRF is left on its follower near VCC (design note *RF pair's base-collector junction with EN low*; not fixed). VBRF's follower rests with its base and collector at VCC, 0 V across the junction (`make power-records RECORDFLAGS=--skip-mid-run` at 0bf0b82, doc/power-down.md).

The power and wake bench figures come from the CI run at 5afd220 on the extracted core, and the model's from `signoff sim signoff/enkdoubler20.toml model --corner tt,slow_cold,fast_hot` at 5afd220. The power bench wakes the macro after 3 us with EN low. After a long power-down the nodes that the followers hold have drifted further towards VCC, and a copy of its slow_cold run started from the operating point with EN low woke in 786 ns where the bench read 752 ns (at 495bb38, before the substrate tie rows in the DAC, ngspice alone, extracted core). The model takes the precharge follower's threshold at its on-state body bias and lets the DAC loop settle first-order from its whole I / g, so it reads 21 to 36% longer than the transistors.

The wake-up is set by the trim DAC's reference. IDAC is lifted to 1.0 to 1.5 V at the edge and then slews on the DAC's own 4.4 uA into the 1.27 pF that its follower's loop needs, while the tail currents, the followers and VBRF are within 1% after 190 to 230 ns. The curve below shows the tail current, the DAC reference current and the DAC output difference, each over its settled level, from the power bench of the CI run at 5afd220 (extracted core); none of them overshoots:

![Wake-up after EN rises](img/wake_up.png)

## Layout

The RF pair, the quad and the trim DAC are drawn as one cell, `core` (224 by 453 um), built by `make layout` from a gdstk script and the kit's cells. Bias, level shifter and output buffer stay schematic, and the inductors are lumped models outside the core. DRC, LVS and capacitance extraction run on the core in `signoff/core.toml`. Every part of the core's N+Activ lies within 17.7 um of a substrate tie, against 20 um in the kit's latch-up rule LU.b read part by part (`make layout` in the CI run at 5afd220, drawn core).

![Core layout](img/core_layout.png)
