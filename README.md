# enkdoubler20

enkdoubler20 is a frequency-doubler hard macro on IHP SG13G2 for an automotive radar transceiver. It takes a 9.5 to 10.5 GHz differential LO at 0 dBm and delivers 19 to 21 GHz into the 100 ohm input of the next multiplier, from 3.135 to 3.465 V and -40 to 125 C. One Gilbert cell is driven on both ports by the same input, and the RF current is put in quadrature with the LO by emitter inductors that resonate with the RF pair's own base-emitter capacitance.

```
              +-- C_RF divider --> rfpair --(XP, XN)--> quad --(TKP, TKN)--> tank --> outbuf --> OUTP, OUTN
INP, INN -> term                     |  L_E, off core        ^ LOP, LON
              +-- C_LO --> loshift --+-----------------------+
                                     trimdac (sinks through R_LS)  <-- TRIM[4:0]
IREF -> bias -> tail sinks, follower sinks, VBRF, trim DAC reference
```

The RF pair, the quad and the trim DAC are drawn as one cell, `core`, and every row below runs on its extracted netlist. The bias block, the level shifter and the output buffer are schematic SPICE on kit devices, and the inductors are lumped models outside the core.

## Results

Figures from one run of `.ci/run` (`make check`) on 2026-12-21 at commit 140cf14, in a fresh clone beside a read-only copy of the shared documents, with an empty HOME, on 8 cores. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.135 V, -40 C, wcs passives and HBT) and fast_hot (ff, 3.465 V, 125 C, bcs). Every figure comes from the extracted core with the schematic bias, level shifter and buffer. Rows with samples hold for 10 fixed-seed mismatch samples at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, 2f0 at 10 GHz | -4 dBm min | +0.71 dBm | tt | met |
| function, 2f0 at 10 GHz | -4 dBm min | -1.54 dBm | fast_hot | met |
| p2f0, worst over the band | -4 dBm min | -2.12 dBm | fast_hot, 10.5 GHz | met |
| p2f0_flatness | 2 dB max | 1.30 dB | slow_cold | met |
| f3_suppression | 30 dBc min | 54.5 dBc | fast_hot, 9.5 GHz | met |
| quadrature_error | 10 deg max | 12.4 deg | slow_cold, 10.5 GHz | missed, pending |
| f0_suppression, trimmed and held | 35 dBc min | 50.9 dBc | fast_hot, sample 8 | met |
| f0 before trim (printed) | | 39.7 dBc | fast_hot | |
| trim_range | 5 mV min | 5.30 mV | slow_cold, sample 7 | met |
| trim_step | 0.4 mV max | 0.379 mV | fast_hot, sample 8 | met |
| supply_current | 35 mA max | 25.1 mA | tt | met |
| vce_max at 3.465 V, -40 and 125 C | 1.6 V max | 1.577 V | ff process, -40 C | met |
| pole_q | 0.7 max | 0.51 | fast_hot | met |
| kick | 1 ns max | 0.43 ns | slow_cold | met |
| model_agreement, model against transistors | 1 dB max | 0.49 dB | tt | met |
| f0_suppression_stretch | 40 dBc min | 50.9 dBc | fast_hot, sample 8 | met (stretch) |
| p2f0_stretch | -1 dBm min | -2.12 dBm | fast_hot | missed (stretch) |

The core's own configuration (`signoff/core.toml`) passed DRC, LVS, extraction, its trim reach row and its planted fault, and ended SIGNOFF PASS. The models configuration caught both of its planted faults and ended SIGNOFF OPEN, with only the quadrature row failing. The whole run took 22 min 36 s of wall time and 137 CPU minutes (user time of `time .ci/run`). The run before it, at 4345306 on the same design and machine, gave the same figures in 17 min 44 s and 108 CPU minutes, so the machine's own speed moved the CPU time by about a quarter between the two. The design before this revision took 351 CPU minutes and 49 min 31 s of wall time in a clean clone on an 8-core machine of the same class, a run that was not repeated here (the benches' own CPU, before and after, is under Benches). Against the last CI run before this revision, f0 after trim rose from 46.1 to 50.9 dBc at worst, the largest trim step fell from 0.386 to 0.379 mV, and the smaller trim reach fell from 5.39 to 5.30 mV. The reference copy's 15 added devices shift the mismatch draws of every sample and move the DAC current by -0.3% at slow_cold. Every other row reads within 0.1 of its last figure.

The quadrature row is missed on the extracted core. The error moves by about 14 deg between slow_cold and fast_hot once the LO switches, and by 8 deg across the band, so no value of L_E keeps all nine points inside 10 deg. The three attempts and what they showed are in the design note *Quadrature over corners on the drawn core*. The best figure at L_E = 0.58 nH is 12.35 deg (slow_cold, 10.5 GHz), with 10.5 deg at fast_hot and 9.5 GHz.

At the five crossings of the ranges (`make crossings` on this revision, doc/crossings.md, extracted core) every row holds but quadrature at ff_hot_low (ff, 3.135 V, 125 C), which reads 10.3 deg. The tightest of the rest are vce_max at 1.578 V (ss_passives_fast, at 3.465 V and -40 C) and flatness at 1.85 dB (ss_hot). The crossings run without mismatch samples, so the dac bench's rows are not judged there.

The trim search ends on the best code of full-length runs in every sample that `make trim-compare` checks, tt samples 1, 3 and 9 and ss and ff sample 4 at 27 C and 3.3 V (doc/trim-compare.md, extracted core). One record outside CI is missed and stands on the pending list: over 10,000 model dies a corner with the block statistics' offset spread, one die at fast_hot reads 33.5 dBc after trim (`make model-records` beside the CI run at 4345306, doc/trim-yield.md).

We hold these design aims on top of the rows, and miss the quadrature and trim CPU ones:

| Aim | Figure | Run |
|---|---|---|
| 1 dB over the -4 dBm power rows | 1.88 dB (p2f0 at fast_hot) | the CI run above |
| 2 deg under the 10 deg quadrature row | missed by 4.4 deg | the CI run above |
| top transient under 60 s on one thread | 53.2 s of CPU, ngspice alone on the top bench's run deck at tt | build/me/top, timed beside the run deck before this revision (65.3 s) |
| CI under 30 minutes on 8 cores | 22 min 36 s | the CI run above |
| CI at 150 CPU minutes or less | 137 CPU minutes, 39% of the 351 before this revision (108 in the run at 4345306) | the CI run above |
| one trim sample at most 1.6 times one top run | missed: 1.64 at tt, 2.10 at slow_cold | side by side on one machine, Benches below |
| one dac sample at most half of one top run | 0.35 | side by side on one machine, Benches below |
| model bench under 3 CPU minutes at a corner | 113 s in the CI run at 301db07 (one thread, from its run folder's file times), 163 s of CPU for a whole `signoff sim ... model --corner tt -j 1` on a shared machine | that CI run, and `/usr/bin/time` on that command |

Only a run whose last line is SIGNOFF PASS is signed off. While the quadrature row is missed, the run ends SIGNOFF OPEN, and `signoff/pending` lists every item that is not met, with its reason.

The datasheet (`doc/datasheet.md`) gives the figures by corner with their mismatch spread, the curves, the trim and noise figures and what the next stage sees at the output.

## Getting started

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy, pytest, matplotlib and gdstk, a Python with KLayout's `klayout` module for the kit's PCells (`$PYTHON_EXE`, `/opt/eda/bin/python3` here), and `signoff`, the sign-off command installed on the design machines. `signoff` is the project's judge. It runs the benches at every corner and holds each figure to its row.

Both commands below set up a fresh clone through `make setup`, which installs numpy, matplotlib, pytest and gdstk with pip where one is missing, and stops unless `$PYTHON_EXE` (default `/opt/eda/bin/python3`) has the `klayout` module and ngspice and `signoff` are on PATH.

The main job draws the core when `build/gds/core.gds` is missing or older than the layout scripts, runs the top bench at the typical corner and prints its spur table (p1_dbm, p2f0_dbm, p3_dbm, f1_dbc, f3_dbc). The top bench measures at its run's own input frequency (`make top SIMFLAGS="--at fin=9.5e9"`), and refuses one that leaves it fewer than 10 cycles. The trim and model benches run at 10 GHz only and refuse any other.

```
make top
```

The test command, which `.ci/run` calls, does the same set-up, runs the unit tests of the measurement code, rebuilds the sizing tables into `build/sizing`, builds the drawn core into `build/gds/core.gds`, and then runs `signoff run` on every configuration in `signoff/`:

```
make check
```

The core alone is built with `make layout`, and `make layout-png` redraws `doc/img/core_layout.png` from it through KLayout.

Each block's short bench (dcop, pole, dac, top, kick and band) also runs at the crossings of the ranges: ss at 125 C and 3.135 V, ff at -40 C and 3.465 V, ff at 125 C and 3.135 V, and the passives and HBT at the opposite corner to the MOS in both directions. The target writes every row's figure and verdict at each crossing to `doc/crossings.md`, failures too, and takes about 15 minutes on five jobs.

```
make crossings
```

Outside CI, the trim search is held against a full sweep. This target runs the trim bench at 27 C and 3.3 V on samples 1 to 9 on the tt models and samples 1 to 4 on the ss and ff models (the slow_cold and fast_hot corners moved to 27 C and 3.3 V), then runs every trim code of tt samples 1, 3 and 9 and of ss and ff sample 4 on its own 3 ns run from the operating point at that code, and writes the codes and f0 figures to `doc/trim-compare.md`. It fails when the search ends more than one code from the best code.

```
make trim-compare
```

The phase budget splits the quadrature error into the moves of single corner flags from tt and of single elements at slow_cold and fast_hot (the IREF resistor, the drive divider, node X's capacitance and the tail current, in the top bench and in the pole bench), at 9.5 and 10.5 GHz on the extracted core. The target writes `doc/phase-budget.md`. It takes 54 top runs and 12 pole runs, about 66 CPU minutes and 23 minutes on three jobs.

```
make phase-budget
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

The RF pair runs 60 emitters a side at 37 uA an emitter, so its w0 Cbe is about 1.4 gm/Q_L and the emitter inductors (0.58 nH, Q = 10, off core) bring its collector current near quadrature with the LO at the quad. Each emitter is one of the kit's drawn npn13G2 cells (Nx=1, 0.07 by 0.9 um), because the kit's multi-emitter generators do not pass its DRC deck, so the pair is 120 units in one common-centroid array. A cap_cmim divider (10.5 um series caps against 14 um to VEE) puts about 25% of the input swing on the bases as the pair loads them (0.25 at 10 GHz and 0 dBm at tt, v(BP,BN) against v(INP,INN) in a copy of the top bench's run deck on the extracted core). Each side has its own 2.2 mA tail sink, and C_T (3 pF, two antiparallel halves) joins the tails at RF only.

L_E was chosen on the large-signal error at the quad, not from the small-signal resonance. With the LO switching, node X presents about 20 ohm a side, and its 230 fF or so of collector-substrate, collector-base and bus capacitance lags the RF current by 25 to 30 deg there, far more than the pole bench sees with the quad balanced. The pole bench puts the small-signal -90 deg crossing of i_RF at 8.5 to 9.3 GHz. How much this lag moves with the corner sets the quadrature row (design note *Quadrature over corners on the drawn core*).

The LO reaches the quad through emitter followers (eight Nx=1 instances a side, 2 mA) and a 141 ohm rppd R_LS bypassed by 0.38 pF. The trim DAC sinks 1.1 uA units through R_LS, so one code step moves V(LOP, LON) by 0.36 to 0.38 mV (dac bench). The unit is a copy of IREF, which goes as 1/R_rppd, so the step tracks R_LS over process and temperature. The DAC's 4.4 uA reference copy is sixteen 2 um PMOS devices in four strings of four, because a single 4.4 by 2 um copy carried the largest share of the step's spread (design note *Trim step spread and the DAC reference copy*). The f0 null that the trim must reach lies 2.5 mV rms from the DAC midpoint at tt, mostly set by the quad's mismatch, which at 10 GHz acts as about 2.3 times its static Vbe offset (design note *Trim search on a rail*).

The trim code is static in use, but the production search steps it while f0 is read, so the DAC must settle fast. Each bit steers its units through an NMOS pair whose common source carries as little as 1.1 uA, so anything that moves that node comes back as a current error for ns. The drivers are sized so that both gates of a pair switch within about 0.25 ns, and every steering bus runs between VEE shields with both gates of a pair coupled equally to it. A step of bit 0 alone then settles within 0.1 code in 0.4 ns, and the worst step (0 to 31) within 0.3 code in 2 ns (design note *Trim DAC settling after a code step*). The search reads code 16 from power-up, takes the die's trim axis from codes 16 and 24, and waits in proportion to each code step before it reads (design note *Trim search on the extracted core*).

The quad collectors feed a tank made of a centre-tapped spiral (two 0.64 nH halves with k = 0.5) and 290 ohm rppd loads. The coupled spiral matters because node X pumps a strong 2f0 common mode into the quad, and the spiral shows that common mode only a third of the differential inductance. Emitter followers with 8 mA sinks drive the 100 ohm load.

Every bias copy from IREF is a cascoded mirror. The l = 1 um family (the RF tail sinks, the reference and its 100 uA copies) runs at 1 uA a square under 0.5 um cascodes whose gate line, NBC, is a cascode-density diode on 0.2 V of rppd, so every main drain sits near 0.25 V and IREF times an rppd holds that over process and temperature. The PMOS copies (the follower and buffer feed and the DAC reference) have their own line made the same way from VCC. The follower and buffer sinks run at 10 uA a square with their drains held about 0.38 V up, under narrow cascodes that keep the output's drain capacitance as small as the single sinks had it. Both cascode lines come from plain 10 uA copies, so neither waits on the other and no start-up circuit is needed. The RF tail cascodes fit at slow_cold: the tail node sits at 0.548 V and the sink drain at 0.261 V, so the cascode has 0.29 V across it against a Vdsat of about 0.16 V.

The DC plan below is the operating point from `signoff sim signoff/enkdoubler20.toml dcop` at each corner (build/me/dcop2), input off and code 16 (the core's DC levels do not depend on its extracted capacitance). The sink drain is not a pin of the core, so it was read in a copy of the same run deck.

| Node (V) | slow_cold, 3.135 V, -40 C | tt, 3.3 V, 27 C | fast_hot, 3.465 V, 125 C |
|---|---|---|---|
| follower base | 3.133 | 3.298 | 3.463 |
| quad base (LOP) | 2.250 | 2.477 | 2.737 |
| quad emitters (X) | 1.365 | 1.654 | 2.012 |
| RF base | 1.391 | 1.615 | 1.874 |
| RF emitter | 0.555 | 0.853 | 1.227 |
| tail node | 0.548 | 0.845 | 1.218 |
| RF tail sink drain | 0.261 | 0.265 | 0.268 |
| tank centre | 2.287 | 2.447 | 2.610 |
| output (OUTP) | 1.335 | 1.550 | 1.796 |
| idle supply current (mA) | 21.7 | 25.1 | 29.1 |

## Benches

| Bench | What it runs |
|---|---|
| top | 10 GHz at 0 dBm, code 16, 4 ns at 1 ps steps (2 ns of settling, 20 cycles) |
| band | 9.5, 10 and 10.5 GHz in one deck, each as top |
| trim | SAR at 27 C and 3.3 V in one transient at 1 ps steps whose code changes while it is paused. Code 16 is read from power-up and code 24 gives the trim axis, and each trial reads two cycles after waiting 0.6 ns plus 0.05 ns a code of step. The held code is read in the same session at 27 C and 3.3 V, and elsewhere from power-up at the corner with code 16 after it |
| dac | transient with the LO off in which the code counts up every 20 ns, V(LOP, LON) read at the end of each code |
| pole | AC of i_RF against the RF base drive, LO off |
| kick | 1 mA, 10 ps kicks at the input, differential and common mode, and a 0.1 V supply kick, at 2 ps steps |
| dcop | operating point of the DC plan |
| dacblock | trim DAC alone, 32 codes with LOP and LON held |
| core_trim | the core's own row: the DAC's reach at the quad bases with LOP and LON fed through R_LS-sized rppd |
| model | block runs at rest (operating point, AC, `.noise`), a quad run, the model, and one top transient with the trim axis and the model's code, in two ngspice sessions |

The CPU of a bench goes mostly into the extracted core. Its tail sinks are drawn with 100 um fingers, because extraction returns every finger as its own device and the 132 fingers of 50 um took about 40% of a top run (design note *Extracted tail fingers and simulation time*). The table gives the CPU of one run of each bench at tt, before and after the changes of this revision, from ngspice alone on each run deck (the trim bench with its Python), all timed side by side on one 8-core machine so that both saw the same load. CPU times on that machine moved by up to 30% with the load, so the ratios are the better figures.

| Run at tt | Before | After | After, against the top run |
|---|---|---|---|
| top bench, one run deck | 99.8 s | 81.1 s | 1 |
| trim bench, one sample (27 C and 3.3 V) | 419.8 s | 133.0 s | 1.64 |
| trim bench, one slow_cold sample | | 170.1 s | 2.10 |
| dac bench, one sample | 142.9 s | 28.9 s | 0.35 (against 83.8 s in its own batch) |

The dac figures come from an earlier batch than the top and trim figures (top 103.0 s before and 83.8 s after there). A trim sample at a corner other than 27 C and 3.3 V runs a second session for the held code, so it costs about a quarter more than one at tt. The kick bench steps at 2 ps, which reads its settling within 2 ps of 1 ps steps at half the CPU (121 s and 64 s for its three runs at tt).

## Model

`enkdoubler20/model.py` explains the doubler from its blocks, and the model bench (`benches/model.py`) takes the block figures from simulations of the same netlist at the corner. There is no logic in this macro. The trim code is static on its pins, and the SAR is the production test's search, which the model drives as the trim bench does.

| Model part | Equation | Block figures |
|---|---|---|
| 2f0 power | P = (c abs(i_RF) abs(Z_T(2f0)))^2 / 2R_L | i_RF at f0 from AC of the top level at rest, the quad's conversion c from a quad run fed with that current, Z_T from a test current across the tank |
| quad switching | tanh(v_LO cos theta / 2V_T) = a1 cos theta + a3 cos 3 theta | V_LO from AC, V_T at the corner |
| quadrature error | i_dc = (a1/2) Re(i_RF), i_2f0 = (a1 i_RF + a3 i_RF*) / 2, solved for the angle | the tank inductors' DC current and the tank's 2f0 voltage in the top transient |
| f0 leak | k_LO (Vos + d_along Vos_RF + V_step (code - 15.5)) / V_LO along the trim axis, plus k_LO d_across Vos_RF / V_LO and an untrimmed part across it | k_LO from f0 at codes 16 and 31 against the DAC's operating points, Vos and the untrimmed part from f0 at code 16, the RF pair's factor d (LO-referred) from f0 at code 16 with +1 and -1 mV on its P base, which no run gives yet |
| noise floor (estimate) | output density at 2f0 plus the RF current's density at f0 and 3f0 through (a1/2)^2 and (a3/2)^2 | `.noise` at rest |

At tt the model reads +0.21 dBm against +0.71 dBm from the top transient (model_agreement, 0.49 dB), and 0.34 and 0.09 dB at slow_cold and fast_hot. The quad converts 0.83 of the RF current to 2f0 (the tanh of V_LO gives 0.81), k_LO reads 1.25 to 1.40 against 1.5 for hard switching, and the model's trim code gives 74.5 dBc where the transistors read 77.6 dBc at the same code (tt). The quadrature error from the DC term reads 5.7, 12.2 and 1.7 deg where the RF current at the quad's pins reads 1.0, 8.2 and 6.1 deg (tt, slow_cold, fast_hot). The RF current carries a third harmonic of a third of its fundamental, which makes DC with the switching function's own third harmonic, and the model takes that part off first, but the two still differ by about 5 deg. The noise floor is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It puts the doubler's own floor at -142 dBc/Hz at tt, well above the -171 dBc/Hz that the ideal 6 dB rise gives a 0 dBm input's thermal floor. Runs: `make model-records`, which is the model bench at the three corners and at 27 C and 3.3 V (doc/model-band.md).

The model carries two records that are too long for CI, as one make target. It writes 2f0 power and quadrature error over 9 to 11 GHz at the three corners to `doc/model-band.md` and the trim yield of 10,000 model dies a corner to `doc/trim-yield.md`. It needs the folder of a whole sign-off run (RUN, default `build/signoff/enkdoubler20`), whose band points and trim samples it sets beside the model, and takes about 8 minutes on three jobs. The datasheet's curves are then drawn from the same run. The records and curves in `doc/` were made with RUN set to the folder of the CI run at 4345306, whose figures the run above repeats.

```
make model-records
make datasheet-plots
```

## Drawn core

The RF pair, the quad and the trim DAC are drawn as one cell, `core`, in `build/gds/core.gds`, and the top level simulates its extracted netlist. `make layout` builds it: `layout/trimdac.py` writes the DAC cell, the kit's PCells for the tail and cascode fingers, the MIM caps and the base resistors are written one at a time into `build/pcells/`, and `layout/core.py` places them with the kit's fixed npn13G2 cell and wires everything with explicit, mirrored wires. `signoff/core.toml` checks DRC, LVS and extraction on the cell and holds one row on it, the DAC's reach at the quad bases (4.82 mV at worst over the three corners in the CI run, slow_cold, extracted core, with the LO nodes at each corner's DC plan level, against 4.4 mV, the 5 mV trim range scaled by R_LS's share of the step).

![core layout](doc/img/core_layout.png)

| Array | Placement |
|---|---|
| RF pair | 5 rows of 12 units, ABBA along each row and BAAB on the next, a dummy at each row end; odd rows are flipped so that facing rows share their collector and base tracks, which are 1.2 um wide on Metal3 and Metal4; collectors fed from straps over the middle of the array, emitters and bases from Metal5 spines (design note *Series resistance of the RF array's tracks*) |
| tail sinks, cascodes | one row below the array, each device drawn as two halves mirrored about the axis (sinks in 100 um fingers in the middle, cascodes in 110 um fingers at the ends), P and N interleaved |
| C_T | two antiparallel halves below the sinks, so that each tail carries one bottom plate |
| quad | 4 x 4 units, each device's four units on a diagonal, in a ring of dummies; collector spines innermost and set apart, every track across the whole row, TKP and TKN changing slots from one collector channel to the next |
| divider, R_B | beside the RF array, mirrored |
| trim DAC | above the quad, turned so that its LOP and LON pins face the quad and sit on its axis |

The cell is 215 by 461 um (9.90e4 um2 in signoff's figure), because the sinks and the DAC are stacked in one column. The sink fingers are 100 um long because extraction returns every finger as its own device, and each costs simulation time in every bench (design note *Extracted tail fingers and simulation time*).

Extracted capacitance of each net, summed from `signoff extract signoff/core.toml core`:

| Net | fF | Net | fF |
|---|---|---|---|
| EP | 105 | EN | 103 |
| XPR | 90 | XNR | 88 |
| BP | 91 | BN | 91 |
| XPQ | 22 | XNQ | 21 |
| LOP | 23 | LON | 22 |
| TKP | 18 | TKN | 18 |
| TP | 195 | TN | 193 |

What the quad's collectors couple to matters more than how much. A first draw read f0 at 27 dBc on the extracted core, because TKP ran beside LOP and XPQ only (design note *f0 and 3f0 from one-sided coupling in the quad*).

## Planted faults

`tests/faults/quad_cross_swap.patch` swaps the quad's cross-coupling in the schematic and in the layout script alike, a slip that leaves every device biased and the layout matching its schematic but cancels the 2f0 product. Sign-off applies it to a copy of the project, rebuilds the core there (`make layout`) and requires the function row to fail. `tests/faults/le_for_2f0.patch` sizes the emitter inductors for resonance at 20 GHz, a quarter of their value. The doubler still delivers 2f0 (1 dB more at tt), but the RF current lands 55 deg off quadrature, the model's quadrature error moves from 12 to 58 deg at rest, and the pole bench reads Q above 0.7 at tt and fast_hot, which sign-off requires. `tests/faults/quad_emitter_open.patch` leaves one quad unit's emitter unconnected in the layout script, and the core's sign-off requires LVS to fail on the GDS that `make layout` then builds. All three were caught in the CI run above.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, the top-level subcircuit and the lumped inductor models |
| `benches/` | ngspice decks, the trim search, the model bench, the post-processor, the crossings sweep, the trim comparison, the model records and the phase budget |
| `enkdoubler20/` | measurement code (waveform reading, spurs, quadrature, settling, trim reach and SAR) and the model |
| `sizing/` | npn13G2 and sg13_hv tables, with the sweep that generates them |
| `layout/` | the core and trim DAC layout scripts, the PCell writer and the layout plot |
| `signoff/` | sign-off configuration, the project's copy of the locked limits, and the pending list |
| `tests/` | unit tests, their input files in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, design notes, records and plots (`doc/plots.py` draws the datasheet's curves) |

The reference for the topology is *Monolithic Millimeter-Wave Frequency Multipliers* (T. Fant, master's thesis, University of Padova, 2011), sections 3.3 and 5.3.
