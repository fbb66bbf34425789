# enkdoubler20

enkdoubler20 is a frequency-doubler hard macro on IHP SG13G2 for an automotive radar transceiver. It takes a 9.5 to 10.5 GHz differential LO at 0 dBm and delivers 19 to 21 GHz into the 100 ohm input of the next multiplier, from 3.135 to 3.465 V and -40 to 125 C. One Gilbert cell is driven on both ports by the same input, and the RF current is put in quadrature with the LO by emitter inductors that resonate with the RF pair's own base-emitter capacitance.

```
              +-- C_RF divider --> rfpair --(XP, XN)--> quad --(TKP, TKN)--> tank --> outbuf --> OUTP, OUTN
INP, INN -> term                     |  L_E, off core        ^ LOP, LON
              +-- C_LO --> loshift --+-----------------------+
                                     trimdac (sinks through R_LS)  <-- TRIM[4:0]
IREF -> bias -> tail sinks, follower sinks, VBRF, trim DAC reference
```

This is the first transistor cut. Every block is hand-written SPICE on kit devices, and every row of the specification has its bench. The core is not drawn yet, so every figure below comes from the schematic.

## Results

Figures from the CI run of `make check` (`signoff run signoff/enkdoubler20.toml`) on the schematic, over the corners tt (3.3 V, 27 C), slow_cold (ss, 3.135 V, -40 C, wcs passives and HBT) and fast_hot (ff, 3.465 V, 125 C, bcs). Rows with samples hold for 10 fixed-seed mismatch samples at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, 2f0 at 10 GHz | -4 dBm min | -1.50 dBm | tt | met |
| function, 2f0 at 10 GHz | -4 dBm min | -3.18 dBm | fast_hot | met |
| p2f0, worst over the band | -4 dBm min | -3.70 dBm | fast_hot, 9.5 GHz | met |
| p2f0_flatness | 2 dB max | 1.02 dB | tt | met |
| f3_suppression | 30 dBc min | 64.5 dBc | tt | met |
| quadrature_error | 10 deg max | 6.7 deg | fast_hot | met |
| f0_suppression, trimmed and held | 35 dBc min | 42.9 dBc | fast_hot, sample 9 | met |
| f0 before trim (printed) | | 36.9 dBc | | |
| trim_range | 5 mV min | 5.34 mV | slow_cold, sample 5 | met |
| trim_step | 0.4 mV max | 0.374 mV | fast_hot, sample 9 | met |
| supply_current | 35 mA max | 28.0 mA | tt | met |
| vce_max at 3.465 V, -40 and 125 C | 1.6 V max | 1.52 V | tt, -40 C | met |
| pole_q | 0.7 max | 0.26 | fast_hot | met |
| kick | 1 ns max | 0.49 ns | slow_cold | met |
| model_agreement | 1 dB max | | | pending, no model yet |
| f0_suppression_stretch | 40 dBc min | 42.9 dBc | fast_hot, sample 9 | met (stretch) |
| p2f0_stretch | -1 dBm min | -3.70 dBm | fast_hot | missed (stretch) |

That run took 18 minutes 47 s of wall time on 8 cores (140 minutes of CPU), and ended SIGNOFF OPEN.

Only a run whose last line is SIGNOFF PASS is signed off. While the model, the drawn core and the extracted rows are missing, the run ends SIGNOFF OPEN, and `signoff/pending` lists every item that is not met or not built, with its reason.

## Getting started

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy, pytest and matplotlib, and `signoff`, the sign-off command installed on the design machines. `signoff` is the project's judge. It runs the benches at every corner and holds each figure to its row.

The main job runs the top bench at the typical corner and prints its spur table (p1_dbm, p2f0_dbm, p3_dbm, f1_dbc, f3_dbc):

```
make top
```

The test command, which `.ci/run` calls, runs the unit tests of the measurement code, rebuilds the sizing tables into `build/sizing`, and then runs `signoff run` on every configuration in `signoff/`:

```
make check
```

Outside CI, the trim search is held against a full sweep. This target runs the trim bench on 10 samples at tt, then every trim code of samples 1, 3 and 9 on its own 5 ns run, and writes the codes and f0 figures to `doc/trim-compare.md`. It takes about 40 minutes on three jobs and fails when the search ends more than one code from the best code.

```
make trim-compare
```

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | LO input, 0 dBm from 100 ohm differential, on-chip 100 ohm termination |
| OUTP, OUTN | out | 2f0 output into 100 ohm differential and 60 fF a side, common mode about VCC - 1.8 V |
| IREF | in | 100 uA sunk by the macro, from a bandgap voltage over an rppd resistor |
| TRIM[4:0] | in | trim code, 3.3 V CMOS levels, static; 16 is the DAC midpoint |
| VCC | supply | 3.135 to 3.465 V |
| VEE | supply | ground and substrate |

## Design

The RF pair runs 60 emitters a side (six Nx=10 instances) at 37 uA an emitter, so its w0 Cbe is about 1.4 gm/Q_L and the emitter inductors (1.5 nH, Q = 10, off core) can bring its collector current near quadrature. A cap_cmim divider puts 45% of the input swing on its bases. Each side has its own 2.2 mA tail sink, and C_T (3 pF) joins the tails at RF only.

The LO reaches the quad through emitter followers (eight Nx=1 instances a side, 2 mA) and a 141 ohm rppd R_LS bypassed by 0.38 pF. The trim DAC sinks 1.1 uA units through R_LS, so one code step moves V(LOP, LON) by 0.35 to 0.37 mV (dac bench at tt, 10 samples, schematic). The unit is a copy of IREF, which goes as 1/R_rppd, so the step tracks R_LS over process and temperature. The f0 null that the trim must reach lies 2.5 mV rms from the DAC midpoint at tt, mostly set by the quad's mismatch, which at 10 GHz acts as about 2.3 times its static Vbe offset (design note *Trim search on a rail*).

The quad collectors feed a tank made of a centre-tapped spiral (two 0.64 nH halves with k = 0.5) and 290 ohm rppd loads, tuned for the flattest 2f0 power over the band. The coupled spiral matters because node X pumps a strong 2f0 common mode into the quad, and the spiral shows that common mode only a third of the differential inductance. Emitter followers with 8 mA sinks drive the 100 ohm load.

The DC plan below is the schematic's operating point from `signoff sim signoff/enkdoubler20.toml dcop` at each corner, input off and code 16. Vbe is read from the sizing tables at each device's own density (RF pair 37 uA an emitter, quad 0.22 mA, followers 0.25 mA), and the op agrees with the tables within 10 mV at 27 C.

| Node (V) | slow_cold, 3.135 V, -40 C | tt, 3.3 V, 27 C | fast_hot, 3.465 V, 125 C |
|---|---|---|---|
| follower base | 3.133 | 3.297 | 3.462 |
| quad base (LOP) | 2.247 | 2.470 | 2.729 |
| quad emitters (X) | 1.363 | 1.647 | 2.002 |
| RF base | 1.405 | 1.625 | 1.889 |
| RF emitter | 0.570 | 0.862 | 1.241 |
| tail node | 0.552 | 0.841 | 1.217 |
| tank centre | 2.315 | 2.436 | 2.566 |
| output (OUTP) | 1.363 | 1.533 | 1.744 |
| idle supply current (mA) | 22.6 | 27.9 | 32.8 |

## Benches

| Bench | What it runs | CPU seconds at tt, one thread |
|---|---|---|
| top | 10 GHz at 0 dBm, code 16, 5 ns at 0.5 ps steps | 38 |
| band | 9.5, 10 and 10.5 GHz in one deck | 137 |
| trim | SAR at 27 C and 3.3 V on transients whose code changes while they are paused, then the held code from power-up and code 16 at the corner, in two ngspice sessions | 118 a sample (113 at slow_cold) |
| dac | DC sweep of the 32 codes, LO off | 12 |
| pole | AC of i_RF against the RF base drive, LO off | 3 |
| kick | 1 mA, 10 ps kicks at the input, differential and common mode, and a 0.1 V supply kick | 42 |
| dcop | operating point of the DC plan | 3 |
| dacblock | trim DAC alone, 32 codes with LOP and LON held | 6 |

`signoff`'s report gives wall seconds for each check, not CPU seconds for each bench, so these figures are user seconds of single `signoff sim` runs at tt on an otherwise idle 8-core machine, timed with `/usr/bin/time`. The top figure is ngspice alone on the top bench's run deck, which is the figure held under 60 s. In the CI run the spec check took 1063 s of wall time on 8 cores and the planted fault 48 s. The trim figures are half the user seconds of one `signoff sim` run of two samples with `-j 1`, on a machine shared with other jobs.

## Drawn core

The RF pair, the quad and the trim DAC are drawn as one cell, `core`, in `build/gds/core.gds`. `make layout` builds it: `layout/trimdac.py` writes the DAC cell, the kit's PCells for the tail and cascode fingers, the MIM caps and the base resistors are written one at a time into `build/pcells/`, and `layout/core.py` places them with the kit's fixed npn13G2 cell and wires everything with explicit, mirrored wires. `signoff/core.toml` checks DRC, LVS and extraction on the cell and holds one row on it. The top level simulates the extracted netlist.

![core layout](doc/img/core_layout.png)

| Array | Placement |
|---|---|
| RF pair | 10 rows of 12 units, ABBA along each row and BAAB on the next, a dummy at each row end; odd rows are flipped so that facing rows share their collector and base tracks |
| tail sinks, cascodes | four rows of sinks and two of cascodes below the array, each row one P and one N device of 55 fingers, swapped from row to row |
| quad | 4 x 4 units, each device's four units on a diagonal, in a ring of dummies |
| C_T, divider, R_B | C_T below the sinks, the divider caps and base resistors beside the array, mirrored |
| trim DAC | above the quad, turned so that its LOP and LON pins face the quad and sit on its axis |

Extracted wiring capacitance (each net's total from `signoff extract signoff/core.toml core`):

| Net | fF | Net | fF |
|---|---|---|---|
| EP | 105 | EN | 104 |
| XPR | 95 | XNR | 95 |
| BP | 101 | BN | 101 |
| XPQ | 19 | XNQ | 18 |
| LOP | 23 | LON | 24 |
| TKP | 21 | TKN | 21 |

On this netlist the top bench gives 2f0 of -4.60 dBm at tt (function_tt needs -4 dBm) and a quadrature error of 14.6 deg, against -1.50 dBm on the schematic, so L_E, the divider and the tank must be re-tuned against these loads. The core's own row is the trim reach with the LO nodes fed through 123 ohm rppd (R_LS) alone, 4.22 mV at worst over the three corners against 3.8 mV.

## Planted faults

`tests/faults/quad_cross_swap.patch` swaps the quad's cross-coupling, a slip that leaves every device biased but cancels the 2f0 product. Sign-off applies it to a copy of the project and requires the function row to fail there. `tests/faults/quad_emitter_open.patch` leaves one quad unit's emitter unconnected in the layout script, and the core's sign-off requires LVS to fail on the GDS that `make layout` then builds.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, the top-level subcircuit and the lumped inductor models |
| `benches/` | ngspice decks, the trim search and the post-processor |
| `enkdoubler20/` | measurement code: waveform reading, spurs, quadrature, settling, trim reach and SAR |
| `sizing/` | npn13G2 and sg13_hv tables, with the sweep that generates them |
| `layout/` | the core and trim DAC layout scripts, the PCell writer and the layout plot |
| `signoff/` | sign-off configuration, the project's copy of the locked limits, and the pending list |
| `tests/` | unit tests, their input files in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the design review, design notes and plots |

The reference for the topology is *Monolithic Millimeter-Wave Frequency Multipliers* (T. Fant, master's thesis, University of Padova, 2011), sections 3.3 and 5.3.
