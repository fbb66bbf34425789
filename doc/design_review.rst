Design review of the enkdoubler20 plan
======================================

The plan was reviewed before design work by reading and hand calculation. Each
finding below was then worked into the first transistor cut, and the test or run
that covers it is named. Figures quoted here are from schematic runs of
``signoff sim`` at the typical corner unless a row says otherwise. A second set
of cases, found later by reading the plan again, follows the first table.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With a Q = 10 emitter inductor on a fast RF device the resonance
       w0^2 L_E Cbe = 1 + gm (R_LE + re) has no solution, and the RF current
       lags only 82 to 84 deg, so the error at the quad is near 10 deg.
     - blocks quadrature_error
     - The RF pair is a slow device at 73 uA an emitter, 30 emitters a side
       after the redesign for the quadrature spread (60 at 37 uA before).
       The resonance formula gave far more inductance than the large signal
       wants, so L_E is set from the band bench on the large-signal error
       itself, 0.85 nH on the drawn core. In small signal the current passes
       -90 deg at 9.2 to 9.7 GHz, and the row reads 7.6 deg at worst on the
       extracted core (note on quadrature over the corners).
     - pole bench (q, pole_quadrature at 10 GHz), band bench
       (quad_err_max_deg) at every corner
   * - R2
     - The error read as ``|arg(i_RF) - arg(v_LO) - 90|`` is about 180 deg on a
       working circuit of the other polarity.
     - blocks quadrature_error
     - The figure is ||wrap(arg i_RF - arg v_LO)| - 90|, with i_RF the
       differential current into the RF collectors from the quad emitters,
       read across the 0.5 ohm wire model between the two blocks.
     - unit tests at -90, +90, -80 and +100 deg with the current's sign
       swapped; band bench
   * - R3
     - The trim step left out re and R_BE/(beta+1) of the follower and the
       mismatch of the binary carry.
     - blocks trim_step
     - Every term is counted. With the cascoded reference mirrors the step
       read 0.31 to 0.33 mV, so R_LS is now 141 ohm, for steps of 0.35 to
       0.37 mV at the three corners. The DAC units
       are 200 um2 at 0.5 V overdrive (0.2% sigma), so the carry error stays
       near 1% sigma.
     - dac bench at three corners with 10 samples, printing carry_step_mv
   * - R4
     - trim_range measured from 0 V includes the LO offset.
     - blocks trim_range
     - The reach is taken about the DAC midpoint (V(15) + V(16))/2.
     - dac bench; unit test with a known offset
   * - R5
     - The RF current leaves out the Cbc feedthrough, so the tank swing, the
       quad Vce and the buffer current were all larger than planned.
     - erodes vce_max and outbuf margin
     - The tails run at 2.2 mA, the buffer sinks 8 mA a side, and the tank
       centre and the buffer's collectors hang one Vbe under VCC. The 15/8 um
       drive divider and the 30-unit pair drive each side's RF collector
       current down to 0.17 mA of 2.21 mA at tt and 0.03 mA of 2.02 mA at
       slow_cold (top bench, extracted core), an excursion of 0.92 to 0.99
       of the bias, over the plan's 0.8 aim, which no row bounds. The
       largest Vce is 1.27 V.
     - top bench (irf_min_ma, tank_swing_v, vce_max_v at 3.465 V and both
       temperature ends)
   * - R6
     - With the LO off the balanced quad hides ringing inside, and the
       L_E and C_T loop with 10 pF settles in 1.4 ns.
     - erodes kick
     - settle_ns is the worst of v(OUTP,OUTN), v(LOP,LON) and the RF
       differential current, and C_T is 3 pF.
     - kick bench at every corner; unit test on a ringing waveform
   * - R7
     - The trim search at full length fills the CI time.
     - erodes CI time
     - Each die runs in two ngspice sessions. In the first the SAR runs at
       27 C and 3.3 V, with the code changed while the transient is paused
       (1.5 ns of settling from power-up, then 0.2 ns and 4 cycles a
       decision), and starts again from power-up at code 16 once the axis
       is read. The second holds the chosen code from power-up at the
       corner, then reads code 16.
     - trim bench; CPU seconds in the README
   * - R8
     - A tank centred at 20 GHz and detuned low breaks the 2 dB flatness at
       slow_cold.
     - erodes p2f0_flatness
     - The tank halves are 0.64 nH, set from the band bench at the three
       corners, and the flatness reads 0.84 to 1.02 dB.
     - band bench at every corner
   * - R9
     - The LO-offset leak is 1.5 Vos/V_LO, not 0.75.
     - minor
     - The model uses k_LO = 1.5 for hard switching and takes its measured
       value from the trim axis of the transistors (1.26 to 1.40 at the three
       corners, extracted core).
     - test_leak_of_a_synthetic_lo_offset (direct switching sums at +-0.8
       and +-3 mV), model bench
   * - R10
     - One Vbe for every device misplaces the DC plan by up to 0.1 V.
     - minor
     - Vbe is read from the sizing tables at each device's own density, and
       the DC levels below are from the operating point.
     - top bench vce_max_v; sizing tables

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The kick bench cannot see a common-mode ring of the tank and output
       followers, whose capacitive load and inductive base can make a
       Colpitts oscillator.
     - erodes kick
     - The tank is a coupled centre-tapped spiral, whose common-mode
       inductance is a third of its differential one. The kick bench adds a common-mode kick at the input pins
       and takes the tank, output and LO common modes into settle_ns. The
       tank nodes are not pins, so the common-mode kick reaches the tank
       through the followers and the quad. A supply kick is printed apart
       (supply_settle_ns), because its 1.0 to 1.4 ns tail is the bias RC
       recovery.
     - kick bench at every corner
   * - C2
     - The three drawn cells are never joined and checked as one core, so a
       swap or short between them, or the XP/XN wire capacitance, is never
       seen.
     - blocks the extracted rows
     - The core is one drawn cell, ``core``, that places and wires the quad,
       the RF pair and the trim DAC, with DRC, LVS and extraction on that cell
       and every row of the top level run on its extracted netlist.
     - ``signoff/core.toml`` (drc, lvs, pex, the core's trim reach row and the
       open quad emitter fault); every locked row on the extracted core

Review of the layout and closure plan
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Extraction renumbers every quad and RF unit and leaves inner nets of
       the core unrenamed, so no probe of the RF current or the RF bases
       survives in the top, band, kick and pole benches.
     - blocks the extracted rows
     - ``core`` brings out XPR, XNR, XPQ and XNQ as separate pins, joined at
       the top level through the 0.5 ohm wire model, and the RF bases BP and
       BN. Every bench probes pins of ``core`` only.
     - top, band, kick and pole benches on the extracted core at every corner
   * - L2
     - The RF array's buses add 40 to 80 fF on the emitters and on node X,
       which costs 2f0 power and adds RF lag.
     - blocks p2f0, function and quadrature_error after extraction
     - The schematic carried the floorplan's bus loads (60 fF on EP, EN,
       XPR and XNR) while L_E and the drive divider were re-tuned. L_E fell
       from 1.5 nH to 0.7 nH, which raised 2f0 by about 3 dB, and to 0.58 nH
       on the extracted core, whose buses came out at 95 to 105 fF. The
       quadrature row is missed by about 2 deg after extraction (note on
       quadrature over the corners).
     - band and top benches on the schematic with the floorplan's loads,
       then on the extracted core
   * - L3
     - Splitting the RF pair into 120 Nx=1 units makes every transient about
       1.6 times slower, which puts CI near 30 minutes before extraction.
     - erodes CI time
     - The trim bench runs each sample in one ngspice session, the top and
       band benches settle for 2 ns instead of 3 ns (p2f0 moves under 0.01 dB)
       and step at 1 ps (0.04 dB), and the tail fingers are drawn 50 um wide
       so that the extracted core has 227 MOS devices, not 765.
     - the CI log's wall time and the bench CPU seconds in the README

Review of the drawn core
------------------------

A reading of the landed netlists, benches, layout script, notes and pending
list against the specification found nine cases. The RF pair was then redrawn
at 30 units a side, with wide RF tracks, and the cases below name the run that
covers each on that design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - CI extracts capacitance only, and the RF array's 0.2 um Metal3
       emitter, base and collector tracks put an estimated 4 to 5 ohm in
       series with each side's emitters, which the benches never see.
     - may hide part of the quadrature miss
     - The RF array's tracks are 1.2 um on Metal3 and Metal4 with via fields,
       the quad's emitter tracks 0.8 um with 2 x 2 cuts and their spines
       doubled on Metal5 and TopMetal1. By the layout's widths and lengths
       each side now carries 0.57 ohm on the emitters, 0.58 ohm on the RF
       collectors and 1.7 ohm on the quad's emitters (was 7.7 ohm). The
       extraction with resistance runs but returns no resistor on those
       nets, because every npn13G2 terminal sits on its port node, so the
       estimates stand in for it. With them in series at the core's pins the
       band bench moves by at most 0.6 deg and 0.09 dB (design note on the
       RF tracks' series resistance).
     - ``make rc-record`` (doc/rc-record.md), band bench at three corners
   * - D2
     - The tank centre is a fixed drop from VCC while node X sits two Vbe
       below it, so the quad's resting Vce falls from 0.92 V cold to 0.60 V
       hot and its base-collector junction is forward biased every cycle.
     - erodes vce_max and 2f0
     - The tank centre hangs one Vbe under VCC on eight units, and the
       output followers' collectors on 32, each unit's base on VCC through a
       small rppd (design note on self-heated diodes on the supply). The quad's resting
       Vce now runs 0.84, 0.78 and 0.67 V at slow_cold, tt and fast_hot, and
       the largest Vce of any npn13G2 at 3.465 V is about 1.27 V. A drop of
       two Vbe would hold it flat but does not fit at 3.135 V, and the quad's
       base-collector junction still swings about 0.55 to 0.7 V forward at
       the trough of the 2f0 swing (design note on the tank centre).
     - dcop bench at three corners; top and band benches (vce_max_v,
       quad_vbc_max_v) at every corner
   * - D3
     - vce_max comes from the top bench alone, at 10 GHz and code 16, while
       the tank swing moves 1.3 dB across the band.
     - erodes vce_max
     - The band bench returns vce_max_v, and two rows of the project's own
       hold it to 1.6 V over the band at 3.465 V: band_vce_max_hot on
       fast_hot's own band run (125 C) and band_vce_max_cold on one more
       band run at fast_hot's models and -40 C.
     - rows band_vce_max_hot and band_vce_max_cold in
       ``signoff/enkdoubler20.toml``
   * - D4
     - The 5-bit trim has no margin on either side. The largest step reads
       0.350 to 0.386 mV against 0.4 mV, led by one 4.4 by 2 um PMOS
       reference copy, and the f0 null's spread from the block statistics
       leaves 12 to 15% of model dies on a rail.
     - erodes trim_step, trim_range and f0_suppression
     - The 4.4 uA PMOS copy is four strings of four 4.34 by 2 um devices,
       each its own mismatch draw (design note on the trim step spread). For
       the offset, the LO followers went from 8 to 16 units a side, and the
       model record now names each part of the null's spread, the RF pair's
       own offset along and across the trim axis included, with its factors
       from top runs with 2% more area on either side (doc/rf-pair.md). The quad's part,
       2.3 times its static offset at 10 GHz, still sets most of it, and the
       record's misses stand on the pending list (trim-yield).
     - dac bench at three corners with 10 samples (trim_step_max_mv,
       trim_range_mv); ``make rf-pair`` (doc/rf-pair.md); ``make
       model-records`` (doc/trim-yield.md)
   * - D5
     - The quadrature row is not shown out of reach: every recorded attempt
       changed a value, and none found which element carries the 14 deg
       spread.
     - blocks quadrature_error
     - A phase budget by corner flag and element, measured on the landed
       design, confirmed the RF devices' own hbt corner, the bias's 1/R and
       the cap corner as the largest shares. The RF pair became 30 units a
       side at the same current on a redrawn array, with less capacitance on
       node X and a 15/8 um divider (design note on quadrature over the
       corners). The row is now read from the output DC term (W11).
     - ``make phase-budget`` (doc/phase-budget.md) on the landed and final
       designs; band bench at every corner; ``make crossings``
   * - D6
     - The pending row netlist-label blamed signoff for calling the figures
       schematic, while bias, loshift and outbuf are schematic in that
       netlist, so the label is true.
     - minor
     - The row has left the pending list. The README keeps its own words:
       extracted core, schematic bias, level shifter and buffer.
     - the pending list
   * - D7
     - Wire loads are missing outside the core: the input's split to C_LO
       and to the core's divider, the follower emitters and the buffer's
       route to its pins.
     - may hide part of the quadrature miss
     - The top level carries them: 100 um from the termination to C_LO and
       to the core's divider, matched (0.5 ohm and 10 fF each), 2 fF on each
       follower emitter and 60 um from the buffer to its pins (0.3 ohm and
       6 fF).
     - every bench of the models configuration
   * - D8
     - The trim search read each decision 0.2 ns after a code step while f0
       carried a tail for ns, so it ended 3 and 6 codes from the best code
       in samples 3 and 9 on the extracted core.
     - blocks trim-compare, erodes f0_suppression
     - The DAC's drivers are larger and its steering buses shielded and
       balanced, so a code step settles to 0.3 code in 2 ns, where it took
       about 3 ns (design note on the trim DAC's settling). The search reads
       code 16 from power-up, takes the trim axis from codes 16 and 24, and
       waits 0.6 ns plus 0.05 ns a code of step before each two-cycle
       reading (design note on the trim search on the extracted core).
     - ``make trim-compare`` on the tt, ss and ff models (doc/trim-compare.md):
       the search ends on the best code of the full sweep in tt samples 1, 3
       and 9 and in ss and ff sample 4
   * - D9
     - The core's own bench held the LO nodes at 2.4 V at every corner,
       while LOP sits at 2.25 to 2.74 V.
     - erodes core_trim_reach
     - The core_trim bench takes LOP's level from each corner's DC plan
       (2.250, 2.477 and 2.737 V) as a corner parameter of the core's
       configuration.
     - core_trim bench at three corners in ``signoff/core.toml``

Review of the work on quadrature and what follows it
----------------------------------------------------

A reading of the planned work on quadrature, the power-down mode and the
whole macro's layout against the landed design found ten cases. W6, W7 and W9
belong to the power-down mode. W11 to W14 came from later readings of the
quadrature row, the Vce limit and the latch-up rule.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The quad's peak Vce and its peak base-collector forward bias add up
       to about one Vbe plus the Vce swing, so a lower tank centre trades
       one for the other.
     - erodes vce_max or 2f0
     - The tank centre follows one Vbe (D2). The largest Vce is about
       1.27 V, so the vce_max row holds with room, and the base-collector
       peak is printed at every corner. Spending that room on less forward
       bias needs a drop below one Vbe that still follows it, which we did
       not find.
     - top and band benches (vce_max_v, quad_vbc_max_v)
   * - W2
     - A bias change for the RF tails alone would move the trim step and the
       tank centre, which rest on every current going as 1/R_rppd.
     - erodes trim_step
     - No bias change was made. The RF tails, the DAC, the cascode lines and
       the sinks all stay on IREF.
     - dac bench at three corners with 10 samples and at the crossings
   * - W3
     - Two CPU targets disagreed.
     - erodes CI time
     - One target, 150 CPU minutes for the whole of ``.ci/run``.
     - the CI run's user time, in the README
   * - W4
     - The trim search's fix was tested at tt only, where it had not failed.
     - erodes f0_suppression
     - The comparison runs on the tt, ss and ff models.
     - ``make trim-compare`` (doc/trim-compare.md)
   * - W5
     - The trim yield's budget named neither its parts nor the RF pair.
     - erodes f0_suppression
     - The model record names the quad's, the followers' and the RF pair's
       parts, the pair's along and across the trim axis.
     - ``make model-records`` (doc/trim-yield.md)
   * - W6
     - A wake-up that the bias lines' charge cannot meet.
     - blocks the power-down mode
     - The tail gate line holds 19.5 pF (at 100 MHz) and charges from the
       IREF pin's 100 uA in about 150 ns. NBC, the top of a resistor that
       IREF crosses on its way to NBT, leads NBT, and PBC comes from a 40 uA
       copy of NBT, so no line waits on another. The line that bound was one
       the case did not count, the trim DAC's 30 pF gate line on its 4.4 uA,
       which took about 10 us; a follower now drives it from a sense node on
       the reference units' drains, and a precharge follower lifts IDAC at
       the edge. With EN low the IREF pin is opened by a switch, so the off
       current counts IREF's current and meets the budget without asking the
       system to switch its reference. The 200 ns aim is missed (pending row
       wake-up-aim).
     - rows power_down_current and wake_up (power bench); the model bench's
       wake_model_ns
   * - W7
     - Mode benches that break CI's budget. Its part for this work, the
       band's vce_max, takes one added band run at 3.465 V and -40 C.
     - erodes CI time
     - The band row at -40 C runs at fast_hot's models alone, and fast_hot's
       own band run covers 125 C. The mode's CI bench is one LO-off
       transient a corner at 2 ns steps (54 to 67 s, under one top run),
       and the LO-on runs are records.
     - rows band_vce_max_hot and band_vce_max_cold; the power bench;
       ``make power-records`` (doc/power-down.md)
   * - W8
     - Scaling the RF tail current in the switching run also moves the
       quad's emitter resistance, and the gm-flat point of the emitter loop
       sits atan(1/Q_L) short of 90 deg.
     - misleads the phase budget
     - The loop's own gm sensitivity is read in the pole bench (LO off) by
       the tail current alone, +-5%, and node X's share by a capacitor on
       the RF collectors' side of node X in the switching run. On the landed
       design the pole bench moved a third as much as the switching run.
     - ``make phase-budget`` (doc/phase-budget.md)
   * - W9
     - Off-state figures read from a transient with the LO on.
     - misleads the power-down rows
     - The off current row is read with the LO off over the 100 ns that end
       3 us after EN falls. The LO-on current is a record over 1 us, and the
       wake-up in the middle of a trimmed run is judged on 2f0 within 1 dB,
       f0 at least 35 dBc and f0's part along the trim axis within 0.1 code,
       not on f0 within 1 dB.
     - row power_down_current; ``make power-records`` (doc/power-down.md)
   * - W10
     - An order of work that redraws the core twice and sets the phase
       before the elements that move it.
     - costs time and 2f0
     - The drawable devices, the tank centre, the wire loads and the
       follower count came first, then the new pair and its array with wide
       tracks, the track-resistance check on it and the target. The first
       budget was measured on the landed design while the array was being
       redrawn, and the budget was measured again on the final design. The
       track-resistance check found 7.7 ohm on the quad's emitters, so the
       core was redrawn a second time there.
     - doc/phase-budget.md, doc/rc-record.md
   * - W11
     - Quadrature read at the quad's pins misses node X's lag. From the
       output DC term it reads 16.8 deg at slow_cold.
     - blocks quadrature_error
     - Node X redrawn to 121 fF, L_E 1.0 nH, 8.0 deg worst.
     - band bench; two ss rows
   * - W12
     - VBRF's follower lost its base at wake-up while its MIM held VBRF
       high: up to 2.56 V.
     - breaks the Vce limit
     - Collector on its base's drop resistor tap: 0.91 to 1.10 V.
     - power bench's two Vce rows; ``make wake-vce``
   * - W13
     - With the LO on, overshooting copies sagged VBRF at wake-up: RF pair
       1.66 and 1.72 V.
     - breaks the Vce limit
     - NBC on a resistor in the reference's branch; nothing overshoots: 1.12
       and 1.23 V.
     - wake bench's Vce rows
   * - W14
     - DAC unit channels and tail and cascode fingers lay up to 59 um from a
       substrate tie; the kit's deck passes LU.b by whole polygon.
     - breaks LU.b (20 um)
     - Tie rows in four widened DAC gaps, tie columns in three MOS-row gaps:
       17.7 um worst.
     - ``layout/latchup.py`` in ``make layout``
