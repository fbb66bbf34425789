# Operating point at 27 C with the dummies at zero power

The core's 30 dummy npn13G2 units (a dummy at each end of the RF array's rows and a ring around the quad) have every terminal on VEE, so they carry no current at all. At 27 C on the ss and ff models with the wcs or bcs HBT corner, the operating point of the whole top level now fails: gmin stepping, source stepping and the transient operating point all stop on a singular matrix at one dummy's internal base or collector node, and the kit's temperature limiter reports a NaN. `make trim-compare` met it in 7 of 8 trim searches on the ss and ff models at 27 C and 3.3 V and in one full-sweep code of tt sample 3. `make phase-budget` met it at tt with hbt bcs alone. The trim bench chooses its code at 27 C on the corner's models, so CI's f0_suppression row meets it at slow_cold and fast_hot.

The benches at the corners' own temperatures (-40 and 125 C) and at tt converge, and so did the landed design at these points, though only after the same singular-matrix warning. On one failing run deck (fast_hot's models, 27 C, sample 1) we found:

| Change to the run deck | Operating point |
|---|---|
| as extracted | fails |
| every dummy removed | converges |
| one dummy left at zero power | fails |
| dummy collectors on VCC, bases and emitters on VEE | fails |
| one dummy with 0.2 V on its base-emitter junction | fails |
| one dummy with 0.7 V on its base-emitter junction | converges |
| every dummy diode-connected, fed from VCC through 100 kohm (about 25 uA in all) | converges |
| gmin of 1e-9 to 1e-15, rshunt down to 1 Mohm, more iterations, gmin or source steps, pivot tolerances, `uic` with or without `ramptime` | fails |
| the landed core, or the landed level shifter, buffer, bias or top level alone in place of the new one | fails |

So a dummy that carries no current is the trigger, as the kit's own trap says of any npn13G2 without a path for its current, and the rest of the netlist only decides whether the Newton steps get past it.

## The fix, as drawn

Every dummy is now a diode on a bias net DUM: collector and base joined by a Metal1 line beside the emitter, on the side facing the array, and the emitter on VEE. DUM takes its current from VCC through 80 kohm of rhigh (w=0.5u l=27u) placed beside the trim DAC's VCC edge, which gives the thirty units about 1 uA each at tt, about 30 uA in all. Each dummy column's line runs the column's length; the RF array's two columns reach the quad's ring by mirrored links between the arrays. The emitters first went to their row-end ptaps alone, and LVS refused them, since an npn13G2 emitter that reaches its net only through the substrate is open; they now reach the tail sinks' VEE pin by metal (Metal5 up the axis from the sinks, Metal2 along the RF array's taps, Metal1 along the quad's). The 30 dummies and the resistor are devices of the core's schematic.

With this drawn, the core signs off (DRC, LVS, extraction, the core_trim row and its fault). With it and the change to the supply diodes below, the trim bench at fast_hot, whose search runs at 27 C on the ff models and whose f0 is read at 125 C, ran samples 1 and 2 to the end (60.7 and 62.1 dBc after trim).

The dac bench's failure at fast_hot (125 C) was put down to the dummies as well, before this was tested. With the dummies biased it still failed: its cause was the self-heated diode-connected units on the supply (design note *Operating point with self-heated diodes on the supply*).

Runs: the trim bench's run deck of fast_hot sample 1 at 27 C and 3.3 V under ngspice with an operating point alone, in each form of the table (build/trim-compare/other/spec/trim/fast_hot_temp_27.0_vdd_3.3_sample_1); after the fix, `signoff run signoff/core.toml` and `signoff sim signoff/enkdoubler20.toml trim --corner fast_hot --samples 2 -j 2 --out build/sim-trim-ff`.
