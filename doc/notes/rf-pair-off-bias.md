# RF pair's base-collector junction with EN low

With EN low and 0 dBm of LO at 10 GHz on the input, the RF pair's base-collector junction comes further forward than it ever does in the on state. The power-down records require that the LO forward-biases no junction with EN low beyond what the on state sees, so this row fails at every corner.

| Largest Vbc of the RF pair (V) | tt | slow_cold | fast_hot |
|---|---|---|---|
| on state, EN high | -0.088 | -0.023 | -0.187 |
| EN low, peak (about 10 ns after EN falls) | 0.494 | 0.601 | 0.321 |
| EN low, resting 1 us after EN falls | 0.33 | 0.46 | 0.13 |

The resting figures are means over the last 100 ns, and the LO adds about 0.07 V of ripple to them.

The cause is VBRF. With EN low the copy that sinks the VBRF drop's current (xmca) is off, so no current flows in xra and the follower's base rises to VCC. VBRF follows it to about one small-current Vbe under VCC (2.74 V at tt after 1 us) and takes the RF bases with it through their 2 kohm resistors. The RF collectors hang on the quad's emitters, which peak-detect the LO about one small-current Vbe under its top (2.42 V at tt). So the base sits 0.3 to 0.5 V above the collector. The current this lets through is small, and the whole off current with the LO on is 0.34 to 0.52 uA after 1 us, but the rule is broken as written.

The VBRF follower's own base-collector junction also came 0.04 to 0.18 V forward, for about 10 ns while its base and collector lines discharged, and then rested at 0 V. It fails the same comparison, although it carries nothing of note. Since its collector sits on a tap of its base's drop resistor (design note *VBRF's follower at wake-up*), it no longer comes forward, and it rests at 0 V against -0.156 V on. The same record then reads 0.470, 0.579 and 0.303 V on the RF pair at tt, slow_cold and fast_hot (`make power-records RECORDFLAGS=--skip-mid-run` at e96677c).

## A fix tried, not built

A fix must hold VBRF low in power-down. Pulling VBRF down alone is not enough, because the follower's base stays at VCC and the follower would then carry the pull-down's current. A PMOS switch between VCC and the drop resistor (then a single rppd, xra), opened by EN low, and NMOS pull-downs on the follower's base (va) and on VBRF take the whole branch to VEE. We tried that on a copy of the CI run's power deck and netlist at slow_cold, with 0 dBm of LO on and EN falling 5 ns into a 40 ns run (4 ps largest step). The RF pair's Vbc went from 0.601 V forward to 0.059 V reverse and the follower's from 0.181 V forward to 0.987 V reverse, and the on-state figures stayed within 11 mV (a 40 by 0.5 um PMOS, xra 0.2 um shorter). The RF bases' capacitors and the MIM on VBRF then charge again at wake-up, so the DC plan and the wake-up row must be run again with it. It was not built. With VBRF at VEE and no current in the drop resistors, the follower's collector sits at VCC, so VCC stands across its collector and emitter for the whole power-down, against the 1.6 V that the power bench now holds through the power-down (design note *VBRF's follower at wake-up*). A fix has to keep that Vce down too.

Runs: `make power-records`, folders build/power-records/lo-on/CORNER/on and build/power-records/lo-on/CORNER/off, on the extracted core with the schematic bias, level shifter and buffer; the fix with ngspice alone on edited copies of the CI run's slow_cold power deck and netlist.
