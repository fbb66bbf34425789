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

So a dummy that carries no current is the trigger, as the kit's own trap says of any npn13G2 without a path for its current, and the rest of the netlist only decides whether the Newton steps get past it. The fix is to bias the dummies: diode-connect each one (collector and base joined) with its emitter on VEE and feed them from VCC through a large rppd inside the core, so that each carries a fraction of a microampere. That adds a bias net to the RF array's row ends and the quad's ring, the resistor, and the 30 dummies as devices of the core's schematic, since LVS no longer drops them as shorted dummies. It was verified on the run deck above and is not yet drawn.

Runs: the trim bench's run deck of fast_hot sample 1 at 27 C and 3.3 V under ngspice with an operating point alone, in each form of the table (build/trim-compare/other/spec/trim/fast_hot_temp_27.0_vdd_3.3_sample_1).
