# Drawn RF tracks' series resistance

CI extracts the drawn core's capacitance only, so the RF tracks' resistance is never simulated there. This record first extracts the core with resistance, then runs the band bench on the capacitance-only core as CI does and again with each RF net's estimated series resistance placed between the core's pin and the rest of the top level. The two must agree within 1 deg of quadrature error and 0.2 dB of 2f0 at every point. The bias, level shifter and buffer are schematic in both runs.

Made by `make rc-record` (benches/rc_record.py), which writes this file.

## Extraction with resistance

`signoff extract build/rc/core_rc.toml core` (the core's configuration with `parasitics = "rc"`, written to build/rc) returns these resistors on the RF nets:

| Net | Resistors | Ohms in all |
|---|---|---|
| EP | 0 | 0 |
| EN | 0 | 0 |
| BP | 3 | 42.9 |
| BN | 3 | 42.9 |
| XPR | 0 | 0 |
| XNR | 0 | 0 |
| XPQ | 0 | 0 |
| XNQ | 0 | 0 |

Every npn13G2 terminal sits on its net's port node in that netlist, so the extraction cannot show the tracks between the units and the pins. The estimates below stand in for it.

## Band bench with the estimated resistance

| Net | Estimated series resistance (ohm) |
|---|---|
| EP | 0.57 |
| EN | 0.57 |
| XPR | 1.7 |
| XNR | 1.7 |
| XPQ | 1.2 |
| XNQ | 1.2 |

BP and BN (about 1.1 ohm each) meet the drive divider inside the core, so they have no pin at which to place it and are left out.

Run: `signoff sim build/rc/tracks.toml band_c band_tracks --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/rc/runs`, the second bench on a copy of the top level written to build/rc/tracks.

| Corner | fin (GHz) | p2f0 C (dBm) | p2f0 with R (dBm) | moved (dB) | error C (deg) | error with R (deg) | moved (deg) |
|---|---|---|---|---|---|---|---|
| tt | 9.5 | 1.22 | 1.18 | -0.04 | -3.5 | -3.0 | +0.5 |
| tt | 10 | 1.37 | 1.34 | -0.03 | -1.3 | -0.8 | +0.5 |
| tt | 10.5 | 1.06 | 1.04 | -0.02 | 0.9 | 1.5 | +0.6 |
| slow_cold | 9.5 | 2.32 | 2.26 | -0.06 | 1.9 | 2.3 | +0.4 |
| slow_cold | 10 | 2.37 | 2.32 | -0.05 | 4.6 | 5.1 | +0.5 |
| slow_cold | 10.5 | 1.89 | 1.85 | -0.04 | 7.1 | 7.7 | +0.6 |
| fast_hot | 9.5 | -0.43 | -0.47 | -0.04 | -8.0 | -7.6 | +0.4 |
| fast_hot | 10 | -0.25 | -0.28 | -0.03 | -5.9 | -5.4 | +0.5 |
| fast_hot | 10.5 | -0.54 | -0.56 | -0.02 | -3.7 | -3.1 | +0.6 |

The largest moves are 0.06 dB and 0.6 deg, so the two agree within the record's bounds.
