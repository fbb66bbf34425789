# Quadrature over corners on the drawn core

This note centred the design on the phase at the quad's pins. The row is now read from the quad's output DC term, and node X's redraw and L_E of 1.0 nH followed from it (design note *Quadrature error from the output DC term*).

The quadrature row holds the RF current at the quad within 10 deg of quadrature with the LO, over 9.5 to 10.5 GHz at every corner, and we aim at 8 deg. With 30 RF units a side, a 15/8 um drive divider and L_E of 0.85 nH the extracted core reads 7.6 deg at both ends (fast_hot, 9.5 GHz, leading, and slow_cold, 10.5 GHz, lagging) in the CI run at 2e4dc13; it read 7.7 deg at fast_hot before the core's dummies were biased. The corners spread the error by about 9 deg at 10 GHz and the band adds about 5 deg, so the design sits near the middle of a 15 deg range.

## What moves it

With the LO switching, node X presents about 20 ohm a side at f0, and its capacitance lags the RF current by 25 to 30 deg there, far more than the pole bench sees with the quad balanced. How much that lag and the emitter loop move with the corner sets the row.

The phase budget (`make phase-budget`, doc/phase-budget.md) moves one corner flag or element at a time from tt on the extracted core. On the landed design of 60 units a side the shares of the spread between slow_cold and fast_hot were, at 9.5 and 10.5 GHz: the hbt corner 4.1 and 5.0 deg, the res corner 3.5 and 4.7 (1.8 and 2.7 of it the IREF resistor, since every current goes as 1/R), the cap corner 3.7 and 3.3 (about 1.8 of it the drive divider), temperature 3.0 and 1.5, the supply 0.3 and the MOS process nothing. The flags add up to within 0.5 deg of the real spread. The scratch study made during the design review had found the same shares within about 1 deg.

The tail current moves the phase through two paths. With the LO off (pole bench), 5% more tail current reads 0.2 to 0.35 deg less lag, which is the emitter loop's own gm sensitivity. With the LO switching the same step reads 0.4 to 1.0 deg, because the quad's emitter resistance at node X follows the current too. So about two thirds of the bias's share comes through node X's pole.

## The change

The largest shares sit in the RF devices themselves and in node X, so the RF pair was halved to 30 units a side at the same 2.2 mA and its array redrawn as 5 rows of 12. That halves the RF units' collector capacitance on node X and their own hbt drift, and it raises the pole pair's resonance, so L_E had to come back down (design note on the emitter node's capacitance). The 2f0 that a larger L_E costs is paid back in base swing, not in gm: near resonance the RF current goes as v_b / (w L_E), so the divider went from 10.5/14 um (series/ground) to 15/8 um.

| Design (extracted core) | L_E (nH) | Worst lag (deg) | Worst lead (deg) | Range (deg) | 2f0 worst (dBm) |
|---|---|---|---|---|---|
| 60 units, 10.5/14 um divider (landed) | 0.58 | 12.3 | 10.5 | 22.8 | -2.1 |
| 30 units, 13.5/10 um, tank 0.64 nH | 1.45 | 9.6 | 1.2 | 10.8 | -7.4 |
| same | 1.0 | 8.3 | 5.1 | 13.4 | -3.4 |
| 30 units, 13.5/10 um, tank 0.58 nH | 0.95 | 7.9 | 6.0 | 13.9 | -2.4 |
| 30 units, 15/8 um, tank 0.58 nH | 0.95 | 8.7 | 5.5 | 14.2 | -0.8 |
| same | 0.85 | 7.9 | 7.3 | 15.2 | +0.2 |
| same | 0.75 | 6.4 | 10.0 | 16.4 | +1.3 |
| same, quad's emitter path widened | 0.85 | 7.7 | 7.4 | 15.1 | +0.2 |
| same, tank 0.50 nH (final) | 0.85 | 7.6 | 7.7 | 15.3 | +0.6 |

A larger L_E narrows the range but lags every corner and costs about 0.55 dB of 2f0 for each 0.1 nH, so 0.85 nH centres the range. The drive level itself adds lag in large signal: the stronger divider gained 1.5 dB and lagged 0.8 deg more at slow_cold.

## Earlier attempts on the 60-unit pair

| Attempt | Result |
|---|---|
| L_E from 1.5 nH down to 0.55 nH | moved every corner together, about 4 deg for each 0.1 nH, with the spread near 14 deg |
| Drive divider at 12, 10.5 and 7 um series caps | spread 14.2, 14.6 and 14.0 deg; the smallest drive also lost 4 dB of 2f0 |
| Node X load removed, tank load at 220 ohm | the band led by 8 to 9 deg but the spread stayed 12.5 deg |
| Collector buses on shared channels | 200 fF a net down to 95 fF on XPR and XNR |

Those runs changed values around a pair whose own drift and collector capacitance carried most of the spread, which is why none of them closed the row.

Runs: band bench at tt, slow_cold and fast_hot on copies of the project with the values in the table (`signoff sim signoff/enkdoubler20.toml band --corner tt,slow_cold,fast_hot`), extracted core; `make phase-budget` on the landed design.
