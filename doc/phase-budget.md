# Phase budget of the quadrature error

The quadrature row holds the RF current within 10 deg of quadrature with the quad's switching, as the quad's output DC term reads it. This budget splits the signed error (positive when the RF current lags the switching by more than 90 deg) into the moves of the corner flags and of single elements, so that a design change can be aimed at the largest ones. The figures are from the extracted core with the schematic bias, level shifter and buffer, each from a single-frequency run of the top bench at 9.5 or 10.5 GHz.

Made by `make phase-budget` (benches/phase_budget.py), which runs every simulation through `signoff sim` on 3 jobs and writes this file. Each call's runs are in a folder of build/phase-budget/, and a run that failed is listed as failed, never as a move of zero.

## Baseline

| Corner | 9.5 GHz | 10.5 GHz |
|---|---|---|
| tt | -3.5 | +0.9 |
| slow_cold | +1.9 | +7.1 |
| fast_hot | -8.0 | -3.7 |

## Corner flags

Each flag is moved alone from tt, to slow_cold's end for the first two columns and to fast_hot's end for the last two. The share of the spread is the slow_cold end's move less the fast_hot end's, at the same frequency.

| Flag | slow_cold end | fast_hot end | slow_cold 9.5 GHz | slow_cold 10.5 GHz | fast_hot 9.5 GHz | fast_hot 10.5 GHz | share 9.5 GHz | share 10.5 GHz |
|---|---|---|---|---|---|---|---|---|
| hbt | hbt wcs | hbt bcs | +1.40 | +2.03 | -0.95 | -2.02 | +2.35 | +4.04 |
| res | res wcs | res bcs | +2.40 | +3.20 | -2.32 | -3.03 | +4.72 | +6.23 |
| cap | cap wcs | cap bcs | +0.82 | +0.81 | -1.01 | -0.98 | +1.83 | +1.79 |
| temperature | -40 C | 125 C | +0.36 | -0.54 | -0.18 | +0.97 | +0.54 | -1.51 |
| supply | 3.135 V | 3.465 V | +0.07 | +0.12 | -0.06 | -0.10 | +0.12 | +0.22 |
| MOS process | ss | ff | -0.00 | -0.01 | +0.01 | +0.01 | -0.01 | -0.02 |
| sum of the flags | | | | | | | +9.55 | +10.75 |
| slow_cold less fast_hot | | | | | | | +9.89 | +10.74 |

## Elements and mechanisms

Each step is a generated copy of the top level or of benches/source.inc under build/phase-budget/variants, run at each end against that end's own baseline. The extracted core (corners/spec/quadrature/fast_hot_fin_10500000000.0/cells.spice) gives node X's wire capacitance, 65.4 fF on XPR and XPQ and 65.5 fF on XNR and XNQ, counting the extracted capacitors only and not the devices' own junctions. The tail step is 5% of the RF current that the top bench reads (2.019 mA a side at slow_cold, 2.408 mA at fast_hot), drawn from or fed into TP and TN by a DC source.

| Step (switching run) | slow_cold 9.5 GHz | slow_cold 10.5 GHz | fast_hot 9.5 GHz | fast_hot 10.5 GHz |
|---|---|---|---|---|
| IREF resistor length x1.1 | +2.31 | +2.70 | +1.26 | +1.73 |
| IREF resistor length x0.9 | -2.46 | -3.00 | -1.20 | -1.65 |
| drive divider caps +10% | +0.36 | +0.24 | +0.35 | +0.28 |
| node X wire capacitance +20% | +1.96 | +2.32 | +1.56 | +1.86 |
| tail current +5% | -1.30 | -1.47 | -0.76 | -0.97 |
| tail current -5% | +1.37 | +1.55 | +0.85 | +1.08 |

The pole bench (LO off, quad balanced) gives the emitter loop alone. Its move is of the lag of i_RF behind v_b, so positive is more lag, as in the signed error.

| Step (pole bench) | slow_cold 9.5 GHz | slow_cold 10.5 GHz | fast_hot 9.5 GHz | fast_hot 10.5 GHz |
|---|---|---|---|---|
| tail current +5% | -0.17 | -0.25 | -0.15 | -0.27 |
| tail current -5% | +0.19 | +0.28 | +0.17 | +0.30 |
| baseline lag (deg) | +90.1 | +92.9 | +88.1 | +91.5 |

## Commands

```
signoff sim benches/phase_budget.toml quadrature --corner tt,slow_cold,fast_hot,tt_hbt_wcs,tt_hbt_bcs,tt_res_wcs,tt_res_bcs,tt_cap_wcs,tt_cap_bcs,tt_cold,tt_hot,tt_vdd_low,tt_vdd_high,tt_mos_ss,tt_mos_ff --at fin=9.5e+09,1.05e+10 --samples 0 --out build/phase-budget/corners -j 3
signoff sim build/phase-budget/steps_slow_cold.toml pole top_iref_long top_iref_short top_divider top_node_x top_tail_up pole_tail_up top_tail_down pole_tail_down --corner slow_cold --at fin=9.5e+09,1.05e+10 --samples 0 --out build/phase-budget/steps_slow_cold -j 3
signoff sim build/phase-budget/steps_fast_hot.toml pole top_iref_long top_iref_short top_divider top_node_x top_tail_up pole_tail_up top_tail_down pole_tail_down --corner fast_hot --at fin=9.5e+09,1.05e+10 --samples 0 --out build/phase-budget/steps_fast_hot -j 3
```

## Reading the budget

This section is written by hand and kept by the script when it rewrites the tables above. It reads the run above, on the design with node X redrawn (121 fF of wiring in all), L_E of 1.0 nH and 340 ohm tank loads, with the error read from the output DC term. The budget measured before, at the quad's pins on the core drawn before, is in the git history of this file.

The flags add up to within 0.4 deg of the real spread (9.55 and 10.75 deg against 9.89 and 10.74 deg), so they still act almost independently. The res flag now carries the largest share, 4.7 and 6.2 deg, and most of it comes through the bias's 1/R: one IREF resistor step moves slow_cold by 2.3 to 3.0 deg, about twice what it moved at the pins, because the tail current sets the emitter resistance that node X looks into and the DC term sees all of node X. The hbt flag follows with 2.4 and 4.0 deg. The cap flag gives 1.8 deg, and 20% more node X capacitance moves the error by 1.6 to 2.3 deg, against 3.0 to 3.8 deg at the pins on the core drawn before. Temperature moves the two ends in opposite directions at 10.5 GHz, so its share there is negative.

The spread between the corners at one frequency is therefore mostly the spread of the bias current, which the bench's IREF (1.2 V over an rppd at the corner) and the hbt corner set, and the band adds 4.3 to 5.2 deg to it.
