# The drive divider's ground return

The drive divider's ground caps (8 by 8 um cap_cmim from BP and BN) had their bottom plates on a Metal5 strap down to three ptap cells beside each cap, and nothing else. Extraction joins a ptap's metal to the substrate node, and the substrate node is VEE, so every simulation saw the caps on an ideal ground. On silicon that return runs through the p substrate from those three taps to the next VEE metal, which is tens of um away: a spreading resistance of the order of kilohms against the cap's 170 ohm at 10 GHz, enough to undo the divider's ratio. LVS did not object, since it flags only sources, resistors and npn13G2 emitters that reach their nets through the substrate.

We found it while drawing the dummies' VEE, whose emitters LVS did refuse on taps alone (design note *Operating point at 27 C with the dummies at zero power*). The fix uses that route: a 1 um Metal2 line runs from each ground cap's tap stack to the Metal2 VEE line along the RF array's dummy taps, which joins the tail sinks' VEE pin on Metal5 under the array. The two sides are mirror images.

On the extracted core the change adds 0.3 fF to BP and BN and 0.5 to 0.6 fF to EP and EN, each net's total capacitance as extracted, before and after (`signoff run signoff/core.toml --only pex` in a copy of the project with and without the line). Extraction is capacitance only, so the line's own resistance, about 5 ohm to the sinks by a reading of the layout, is not simulated either.
