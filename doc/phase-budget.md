# Phase budget of the quadrature error

The quadrature row holds the RF current at the quad within 10 deg of quadrature with the LO. This budget splits the signed error (positive when the RF current lags the LO by more than 90 deg) into the moves of the corner flags and of single elements, so that a design change can be aimed at the largest ones. The figures are from the extracted core with the schematic bias, level shifter and buffer, each from a single-frequency run of the top bench at 9.5 or 10.5 GHz.

Made by `make phase-budget` (benches/phase_budget.py), which runs every simulation through `signoff sim` on 3 jobs and writes this file. Each call's runs are in a folder of build/phase-budget/, and a run that failed is listed as failed, never as a move of zero.

## Baseline

| Corner | 9.5 GHz | 10.5 GHz |
|---|---|---|
| tt | -2.8 | +2.7 |
| slow_cold | +2.3 | +7.6 |
| fast_hot | -7.6 | -1.9 |

## Corner flags

Each flag is moved alone from tt, to slow_cold's end for the first two columns and to fast_hot's end for the last two. The share of the spread is the slow_cold end's move less the fast_hot end's, at the same frequency.

| Flag | slow_cold end | fast_hot end | slow_cold 9.5 GHz | slow_cold 10.5 GHz | fast_hot 9.5 GHz | fast_hot 10.5 GHz | share 9.5 GHz | share 10.5 GHz |
|---|---|---|---|---|---|---|---|---|
| hbt | hbt wcs | hbt bcs | +1.64 | +1.95 | -1.59 | -2.02 | +3.23 | +3.97 |
| res | res wcs | res bcs | +1.52 | +2.05 | -1.65 | -2.13 | +3.17 | +4.18 |
| cap | cap wcs | cap bcs | +0.94 | +0.82 | -1.15 | -1.01 | +2.10 | +1.83 |
| temperature | -40 C | 125 C | +0.57 | -0.20 | -0.79 | +0.28 | +1.36 | -0.48 |
| supply | 3.135 V | 3.465 V | +0.07 | +0.08 | -0.06 | -0.07 | +0.14 | +0.15 |
| MOS process | ss | ff | -0.01 | -0.01 | +0.02 | +0.01 | -0.02 | -0.02 |
| sum of the flags | | | | | | | +9.98 | +9.63 |
| slow_cold less fast_hot | | | | | | | +9.94 | +9.44 |

## Elements and mechanisms

Each step is a generated copy of the top level or of benches/source.inc under build/phase-budget/variants, run at each end against that end's own baseline. The extracted core (corners/spec/quadrature/fast_hot_fin_10500000000.0/cells.spice) gives node X's wire capacitance, 127.8 fF on XPR and XPQ and 125.3 fF on XNR and XNQ, counting the extracted capacitors only and not the devices' own junctions. The tail step is 5% of the RF current that the top bench reads (2.021 mA a side at slow_cold, 2.408 mA at fast_hot), drawn from or fed into TP and TN by a DC source.

| Step (switching run) | slow_cold 9.5 GHz | slow_cold 10.5 GHz | fast_hot 9.5 GHz | fast_hot 10.5 GHz |
|---|---|---|---|---|
| IREF resistor length x1.1 | +1.06 | +1.45 | +0.66 | +1.10 |
| IREF resistor length x0.9 | -1.42 | -1.71 | -0.69 | -1.12 |
| drive divider caps +10% | +0.40 | +0.30 | +0.42 | +0.34 |
| node X wire capacitance +20% | +3.39 | +3.79 | +3.00 | +3.39 |
| tail current +5% | -0.77 | -0.96 | -0.49 | -0.70 |
| tail current -5% | +0.77 | +1.01 | +0.53 | +0.77 |

The pole bench (LO off, quad balanced) gives the emitter loop alone. Its move is of the lag of i_RF behind v_b, so positive is more lag, as in the signed error.

| Step (pole bench) | slow_cold 9.5 GHz | slow_cold 10.5 GHz | fast_hot 9.5 GHz | fast_hot 10.5 GHz |
|---|---|---|---|---|
| tail current +5% | -0.17 | -0.27 | -0.15 | -0.28 |
| tail current -5% | +0.19 | +0.30 | +0.16 | +0.31 |
| baseline lag (deg) | +91.3 | +94.9 | +89.1 | +93.4 |

## Commands

```
signoff sim benches/phase_budget.toml quadrature --corner tt,slow_cold,fast_hot,tt_hbt_wcs,tt_hbt_bcs,tt_res_wcs,tt_res_bcs,tt_cap_wcs,tt_cap_bcs,tt_cold,tt_hot,tt_vdd_low,tt_vdd_high,tt_mos_ss,tt_mos_ff --at fin=9.5e+09,1.05e+10 --samples 0 --out build/phase-budget/corners -j 3
signoff sim build/phase-budget/steps_slow_cold.toml pole top_iref_long top_iref_short top_divider top_node_x top_tail_up pole_tail_up top_tail_down pole_tail_down --corner slow_cold --at fin=9.5e+09,1.05e+10 --samples 0 --out build/phase-budget/steps_slow_cold -j 3
signoff sim build/phase-budget/steps_fast_hot.toml pole top_iref_long top_iref_short top_divider top_node_x top_tail_up pole_tail_up top_tail_down pole_tail_down --corner fast_hot --at fin=9.5e+09,1.05e+10 --samples 0 --out build/phase-budget/steps_fast_hot -j 3
```

## Reading the budget

This section is written by hand and kept by the script when it rewrites the tables above. It reads the run above, on the final design (30 RF units a side, 15/8 um divider, L_E 0.85 nH, tank halves 0.50 nH, the core's dummies biased), beside the same target's run on the landed design (60 units a side, 10.5/14 um divider, L_E 0.58 nH) before the change.

| Share of the spread (deg) | landed, 9.5 GHz | landed, 10.5 GHz | final, 9.5 GHz | final, 10.5 GHz |
|---|---|---|---|---|
| hbt | 4.08 | 4.95 | 3.23 | 3.97 |
| res | 3.52 | 4.70 | 3.17 | 4.18 |
| of which the IREF resistor | 1.75 | 2.72 | 1.75 | 2.57 |
| cap | 3.71 | 3.34 | 2.10 | 1.83 |
| of which the drive divider | 1.95 | 1.69 | 0.82 | 0.64 |
| temperature | 3.01 | 1.51 | 1.36 | -0.48 |
| supply | 0.29 | 0.32 | 0.14 | 0.15 |
| MOS process | -0.02 | -0.02 | -0.02 | -0.02 |
| slow_cold less fast_hot | 14.24 | 14.34 | 9.94 | 9.44 |

On both designs the flags add up to within 0.5 deg of the real spread (9.98 and 9.63 deg against 9.94 and 9.44 on the final one), so they act almost independently. The hbt wcs end alone moves +1.64 and +1.95 deg, against +1.97 and +2.36 deg on the landed design. An earlier run of this target on the final design lost both hbt bcs runs on the core's zero-power dummies; with the dummies biased they ran.

The element shares take each end further in its own direction: for IREF the x1.1 step at slow_cold less the x0.9 step at fast_hot, for the divider the +10% step's move at both ends added (which assumes a -10% step mirrors it). The scratch study made during the design review (a copy of the landed design at 10 GHz, not one of our runs) found hbt 4.5, res 4.2 (IREF 2.6), cap 3.5 (divider 2.1) and temperature 2.2 deg, between our two frequencies for every flag, so we take its split as confirmed for the landed design.

The change took the spread from 14.3 to 9.4 to 9.9 deg. Half the RF units cut the RF devices' own hbt drift by about 0.9 deg and halve their collector capacitance on node X, the cap share fell by 1.5 to 1.6 deg because the divider is now stiffer against the pair's input capacitance, and temperature lost 1.7 to 2.0 deg. The res share, through the bias's 1/R, is the one that hardly moved, and with hbt it is now the largest.

The tail step separates the two mechanisms. In the pole bench, where node X sees the balanced quad, 5% of tail current moves the lag by 0.15 to 0.31 deg. In the switching run the same step moves the signed error by 0.5 to 1.0 deg, because the quad's emitter resistance follows the current too. So about a third of the bias's share is the emitter loop's own gm sensitivity and the rest comes through node X. More current always reads less lag.

Node X's own pole is large. A capacitor on the RF collectors' side worth 20% of node X's extracted wiring (25 fF a side) lags the error by 3.0 to 3.8 deg at both ends, about 0.14 deg a fF. The wiring does not move with the corners, but the quad's emitter resistance that it works against does, with the tail current, the LO level and temperature, which is how the res share gets into node X.
