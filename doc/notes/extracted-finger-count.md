# Extracted tail fingers and simulation time

The first extracted top bench took 5 minutes for 5 ns at tt, against 70 s on the schematic. Extraction returns every MOS finger as its own device, and the tail sinks and cascodes alone were 660 fingers of 10 um. With the fingers of a copy of the netlist merged into one device each, 1 ns of the same run went from 75 s to 20 s. The fingers were then widened to 50 um (ng=44 and ng=22 a side), which left 227 MOS devices in the extracted core, and the top and band benches step at 1 ps, which moved 2f0 by 0.04 dB and the quadrature error by 0.13 deg against 0.5 ps on the extracted core.

Those 132 fingers still cost about 40% of a top run. With them merged into four devices in a copy of the extracted netlist, the top run deck at tt took 56 s of CPU against 98 s, while leaving out the 45 dummy devices saved only 5%.

## Wider fingers and the mirror ratio

A first try drew the sinks and cascodes with 275 um fingers (ng=8 and ng=4 a side), which left 119 MOS devices and cut the top run from 69.5 s to 43.7 s. It lost 8% of the tail current at tt, because in the kit's hv NMOS model a wide finger carries less current a um than a narrow one, and the reference (xmref, 100 um in two 50 um fingers) was matched to the old fingers. At 0.9 V of gate drive, 2200 um drawn as 275 um fingers carries 7.7% less than as 50 um fingers at ss and -40 C, 5.1% less at tt and 2.9% less at ff and 125 C. The top bench moved with it:

| Top bench at tt | 50 um fingers | 275 um fingers |
|---|---|---|
| irf_bias_ma | 2.209 | 2.024 |
| icc_ma | 25.108 | 24.751 |
| p2f0_dbm | +0.704 | +0.788 |
| quad_err_deg | 0.997 | 2.387 |

The same shift appeared when only the tail fingers of the old extracted netlist were widened, so it comes from the model and not from the wiring.

The ratio holds only when the reference and the sinks share one finger. The reference is 100 um at 100 uA, so the sinks are now 22 fingers of 100 um a side (w=2200u ng=22), and the reference and its other l=1u copies (xmref, xmcp, xmca in the bias block) are single 100 um fingers. The cascodes do not set the current, so they take 110 um fingers (w=1100u ng=10 a side). Each device is drawn as two halves a side, and the eight halves stand in one row mirrored about the axis, cascodes at the ends and sinks in the middle, with their tops aligned under the drain, gate and source tracks. TP and TN run side by side on full-width tracks. The core is now 211 by 502 um, against 211 by 719 um with the 50 um fingers.

| Figure | 50 um fingers | 100 um sink fingers |
|---|---|---|
| MOS devices in the extracted core | 227 | 169 |
| CPU of the top run deck at tt | 65.3 s | 53.2 s |
| p2f0_dbm, top bench at tt | +0.704 | +0.707 |
| quad_err_deg | 0.997 | 1.020 |
| icc_ma | 25.108 | 25.088 |
| irf_bias_ma | 2.209 | 2.205 |
| vce_max_v at 3.465 V, -40 C | 1.563 | 1.561 |

The two CPU figures come from the old and new top run decks timed side by side, so that they saw the same load. The device count of the new core includes the trim DAC's larger switch drivers. The 22:1 ratio sets the least number of sink fingers that match the reference, so wider sink fingers would need a wider reference at a lower current density.

Runs: `signoff sim signoff/enkdoubler20.toml top --corner tt` (build/me/top) against the run before the change (build/base/top), both on the extracted core; ngspice alone under `/usr/bin/time` on each run deck; `signoff run signoff/core.toml` (SIGNOFF PASS, DRC and LVS clean); the 275 um try and a single 2200 um sink drawn with 10 to 550 um fingers at the three corners.
