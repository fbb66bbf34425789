# Operating point at ff, -40 C and 3.465 V

The vce_max row runs the top bench at 3.465 V at both temperature ends on every process. After the trim DAC's 4.4 uA reference copy became four strings of four PMOS devices in series (design note *Trim step spread and the DAC reference copy*), the run at ff, -40 C and 3.465 V lost its operating point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and every node read NaN after the HBT model's temperature limiter received one. The other eight corner and supply points of the same bench converged.

On a copy of that run deck, with an operating point alone, the circuit converged with the copy as one 4.4 by 2 um device, and it converged with the stack and 1 Tohm from every node to ground (`rshunt=1e12`), which the dac and trim decks already carried so that the HBT thermal nodes find an operating point at -40 C. We take it that the stack's inner nodes, held only by devices that start off, give the early Newton steps nothing to stand on.

`rshunt=1e12` is now one of the models configuration's ngspice options, so every bench has it. It moved no figure that we could compare: the top bench's 2f0 at the three corners reads the same to the printed digits as in the CI run before the change (+0.7065, +1.5839 and -1.5436 dBm), and so does its Vce at tt at 3.465 V and both temperature ends (1.5611 and 1.3167 V). vce_max at ff, -40 C and 3.465 V now reads 1.577 V.

Runs: the failing CI run's deck under ngspice with `op` in place of the transient, as it was, with the single copy and with `rshunt`; `signoff sim signoff/enkdoubler20.toml top --corner tt,slow_cold,fast_hot` after the change (build/me/vcefix).

## The VBRF follower as drawn units

When the VBRF follower in the bias block went from one Nx=4 device to four drawn Nx=1 units, the core's own trim bench (core_trim) lost its operating point at fast_hot, with `rshunt=1e12` in both the deck and the configuration. The same run deck converged with the Nx=4 device, with one drawn unit and with two, and a `.nodeset` on VBRF did not help. The follower is now two units at 0.5 mA each, which moves VBRF down by about 18 mV against four, and `rshunt=1e12` is also an option of the core's configuration, as it is of the models configuration.

Runs: the failing core_trim run deck at fast_hot (build/signoff/core/spec/core_trim/fast_hot) under ngspice with four, two and one units and with the Nx=4 device.
