# Phase budget of the quadrature error

The quadrature row holds the RF current at the quad within 10 deg of quadrature with the LO. This budget splits the signed error (positive when the RF current lags the LO by more than 90 deg) into the moves of the corner flags and of single elements, so that a design change can be aimed at the largest ones. The figures are from the extracted core with the schematic bias, level shifter and buffer, each from a single-frequency run of the top bench at 9.5 or 10.5 GHz.

Made by `make phase-budget` (benches/phase_budget.py), which runs every simulation through `signoff sim` on 3 jobs and writes this file. Each call's runs are in a folder of build/phase-budget/, and a run that failed is listed as failed, never as a move of zero.

## Baseline

| Corner | 9.5 GHz | 10.5 GHz |
|---|---|---|
| tt | -3.4 | +5.2 |
| slow_cold | +3.7 | +12.4 |
| fast_hot | -10.5 | -2.0 |

## Corner flags

Each flag is moved alone from tt, to slow_cold's end for the first two columns and to fast_hot's end for the last two. The share of the spread is the slow_cold end's move less the fast_hot end's, at the same frequency.

| Flag | slow_cold end | fast_hot end | slow_cold 9.5 GHz | slow_cold 10.5 GHz | fast_hot 9.5 GHz | fast_hot 10.5 GHz | share 9.5 GHz | share 10.5 GHz |
|---|---|---|---|---|---|---|---|---|
| hbt | hbt wcs | hbt bcs | +1.97 | +2.36 | -2.11 | -2.59 | +4.08 | +4.95 |
| res | res wcs | res bcs | +1.69 | +2.22 | -1.82 | -2.48 | +3.52 | +4.70 |
| cap | cap wcs | cap bcs | +1.69 | +1.51 | -2.02 | -1.83 | +3.71 | +3.34 |
| temperature | -40 C | 125 C | +1.16 | +0.46 | -1.85 | -1.05 | +3.01 | +1.51 |
| supply | 3.135 V | 3.465 V | +0.16 | +0.17 | -0.14 | -0.15 | +0.29 | +0.32 |
| MOS process | ss | ff | -0.01 | -0.01 | +0.01 | +0.01 | -0.02 | -0.02 |
| sum of the flags | | | | | | | +14.59 | +14.79 |
| slow_cold less fast_hot | | | | | | | +14.24 | +14.34 |

## Elements and mechanisms

Each step is a generated copy of the top level or of benches/source.inc under build/phase-budget/variants, run at each end against that end's own baseline. The extracted core (corners/spec/quadrature/fast_hot_fin_10500000000.0/cells.spice) gives node X's wire capacitance, 116.4 fF on XPR and XPQ and 115.5 fF on XNR and XNQ, counting the extracted capacitors only and not the devices' own junctions. The tail step is 5% of the RF current that the top bench reads (2.020 mA a side at slow_cold, 2.408 mA at fast_hot), drawn from or fed into TP and TN by a DC source.

| Step (switching run) | slow_cold 9.5 GHz | slow_cold 10.5 GHz | fast_hot 9.5 GHz | fast_hot 10.5 GHz |
|---|---|---|---|---|
| IREF resistor length x1.1 | +1.15 | +1.54 | +0.60 | +1.10 |
| IREF resistor length x0.9 | -1.42 | -1.85 | -0.60 | -1.18 |
| drive divider caps +10% | +1.00 | +0.82 | +0.95 | +0.87 |
| node X wire capacitance +20% | -0.08 | -0.13 | +0.09 | +0.10 |
| tail current +5% | -0.79 | -1.00 | -0.43 | -0.69 |
| tail current -5% | +0.81 | +1.05 | +0.47 | +0.75 |

The pole bench (LO off, quad balanced) gives the emitter loop alone. Its move is of the lag of i_RF behind v_b, so positive is more lag, as in the signed error.

| Step (pole bench) | slow_cold 9.5 GHz | slow_cold 10.5 GHz | fast_hot 9.5 GHz | fast_hot 10.5 GHz |
|---|---|---|---|---|
| tail current +5% | -0.22 | -0.35 | -0.14 | -0.32 |
| tail current -5% | +0.24 | +0.38 | +0.16 | +0.34 |
| baseline lag (deg) | +95.5 | +100.2 | +91.0 | +96.7 |

## Commands

```
signoff sim benches/phase_budget.toml quadrature --corner tt,slow_cold,fast_hot,tt_hbt_wcs,tt_hbt_bcs,tt_res_wcs,tt_res_bcs,tt_cap_wcs,tt_cap_bcs,tt_cold,tt_hot,tt_vdd_low,tt_vdd_high,tt_mos_ss,tt_mos_ff --at fin=9.5e+09,1.05e+10 --samples 0 --out build/phase-budget/corners -j 3
signoff sim build/phase-budget/steps_slow_cold.toml pole top_iref_long top_iref_short top_divider top_node_x top_tail_up pole_tail_up top_tail_down pole_tail_down --corner slow_cold --at fin=9.5e+09,1.05e+10 --samples 0 --out build/phase-budget/steps_slow_cold -j 3
signoff sim build/phase-budget/steps_fast_hot.toml pole top_iref_long top_iref_short top_divider top_node_x top_tail_up pole_tail_up top_tail_down pole_tail_down --corner fast_hot --at fin=9.5e+09,1.05e+10 --samples 0 --out build/phase-budget/steps_fast_hot -j 3
```
## Reading the budget

This section is written by hand and kept by the script when it rewrites the tables above. It reads the run on the landed design (L_E 0.58 nH, 60 RF units a side).

The corner flags add up to within 0.5 deg of the real spread between slow_cold and fast_hot at both frequencies, so the flags act almost independently. hbt and res are the largest, then cap, and temperature matters more at 9.5 than at 10.5 GHz. The supply and the MOS process hardly matter.

The element shares below are estimated from the steps, each end pushed further in its own direction. For IREF that is the x1.1 step at slow_cold less the x0.9 step at fast_hot. For the divider only +10% was run, so its move at both ends is added, which assumes the -10% step at fast_hot mirrors it.

| Share of the spread (deg) | 9.5 GHz | 10.5 GHz | Scratch study, 10 GHz |
|---|---|---|---|
| hbt | 4.08 | 4.95 | 4.5 |
| res | 3.52 | 4.70 | 4.2 |
| of which the IREF resistor | 1.75 | 2.72 | 2.6 |
| cap | 3.71 | 3.34 | 3.5 |
| of which the drive divider | 1.95 | 1.69 | 2.1 |
| temperature | 3.01 | 1.51 | 2.2 |
| supply | 0.29 | 0.32 | 0.3 |
| MOS process | -0.02 | -0.02 | 0.0 |

The scratch study in ../shared/notes was made on a copy of the design at 10 GHz, partly on the schematic with the extracted capacitances, and is not one of our runs. Its shares lie between ours at 9.5 and 10.5 GHz for every flag, and its IREF and divider figures agree with ours within about 0.4 deg at the nearer frequency. So we take its split as confirmed for the flags, the IREF resistor and the divider.

The tail step separates the two mechanisms. In the pole bench, where node X sees the balanced quad, 5% of tail current moves the lag by 0.14 to 0.38 deg. In the switching run the same step moves the signed error by 0.43 to 1.05 deg, because the quad's emitter resistance follows the current too. Only about a third of the switching run's move is the emitter loop's own gm sensitivity, and the rest comes through node X. For example, at slow_cold and 10.5 GHz the loop alone gives 0.73 deg for the 10% between the two steps and the switching run 2.05 deg. More current always reads less lag, and the loop moves most at 10.5 GHz, farther from the point where its phase stops following gm. The pole bench's own lag spreads by 4.5 deg at 9.5 GHz and 3.5 deg at 10.5 GHz between the two ends, against about 14 deg in the switching run.

The node X step did not measure node X's pole. The top bench reads i_RF in the 0.5 ohm wires between XPR and XPQ, so a capacitor on XPQ takes its current from the quad's emitters outside the measured current, and the signed error moved by 0.13 deg or less. The capacitance that node X's pole puts into this figure is that on the XPR and XNR side (the RF collectors and their buses). The step should be moved there before its share is read. Note that the step was also sized from the extracted wire capacitance alone (116 fF a side), not from the whole node with the devices' junctions.
