# Quadrature over corners on the drawn core

The quadrature row holds the RF current at the quad within 10 deg of quadrature with the LO, over 9.5 to 10.5 GHz at every corner. On the drawn core it is missed by about 2 deg. The error moves about 14 deg between slow_cold and fast_hot and about 8 deg across the band, so no single L_E keeps all nine points inside 10 deg.

## What moves it

The RF current lags the base drive far more with the LO switching than in small signal. The pole bench (LO off, quad balanced) reads i_RF against v_b at -95.3 deg at tt, -97.3 deg at slow_cold and -93.4 deg at fast_hot, a spread of 4 deg. The 0 dBm transient reads -111, -118 and -104 deg for the same ratio. With the LO switching, node X sees about 20 ohm a side at f0, and its capacitance (the RF units' collector-substrate and collector-base capacitance and the collector buses, about 230 fF a side) makes 25 to 30 deg of lag there, which moves with the corner. Taking the corners one at a time at 27 C, hbt wcs, res wcs and cap wcs each add 1.5 to 2 deg of lag, ss MOS adds none, and temperature alone moves it by 1.3 deg either way. The LO path lags the input node by 7 to 8 deg at every corner and is not where the spread comes from.

## Attempts

| Attempt | Runs | Result |
|---|---|---|
| L_E from 1.5 nH down to 0.55 nH | top and band benches, schematic with the floorplan's loads and extracted core | moves every corner together, about 4 deg for each 0.1 nH, the spread stays near 14 deg |
| Drive divider at 12, 10.5 and 7 um series caps | top bench at slow_cold and fast_hot, schematic | spread 14.2, 14.6 and 14.0 deg; the smallest drive also loses 4 dB of 2f0 |
| Node X and tank: floorplan load on X removed, tank load at 220 ohm | top bench at slow_cold and fast_hot, schematic | without the X load the whole band leads by 8 to 9 deg but the spread stays 12.5 deg; the tank load changes nothing |
| Collector buses of the RF array on shared channels | extraction of the drawn core | 200 fF a net down to 95 fF on XPR and XNR |

With L_E at 0.55 nH the extracted band bench reads 5.4 deg at tt, 10.6 deg at slow_cold (10.5 GHz) and 12.7 deg at fast_hot (9.5 GHz). At 0.6 nH it reads 5.9, 13.1 and 9.7 deg. L_E is set to 0.58 nH, between the two. The CI run at that value reads 5.1 deg at tt, 12.3 deg at slow_cold (10.5 GHz) and 10.5 deg at fast_hot (9.5 GHz), and the row stays on the pending list with that figure. Interpolating the three runs, the two ends would meet near 0.565 nH at about 11.5 deg, still over the limit.

What would close it is less capacitance on node X or less spread in the RF stage's large-signal phase, for example fewer RF units at a higher density, which the plan's resonance condition (design review R1) rules out at today's tail current. That is a change of the RF pair and its drawn array, not of a tuning value.

Runs: `signoff sim signoff/enkdoubler20.toml band --corner tt,slow_cold,fast_hot` on copies of the project with L_E at 0.55 and 0.6 nH, extracted core; scratch top runs with probes along both paths at tt, slow_cold, fast_hot and at single-parameter corners; pole bench at the three corners.
