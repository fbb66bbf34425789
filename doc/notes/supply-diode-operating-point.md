# Operating point with self-heated diodes on the supply

After the tank centre moved onto eight diode-connected npn13G2 units and the output followers' collector node onto 32 (design note *Tank centre one Vbe under VCC*), the dac bench lost its operating point in all ten mismatch samples at fast_hot. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and every node read NaN. We first took this for the same failure as the core's zero-power dummies (design note *Operating point at 27 C with the dummies at zero power*). It is not: with the dummies biased and drawn, the same samples still failed.

On a copy of the dac bench's run deck for fast_hot sample 1 (ff, bcs, 3.465 V, 125 C), with an operating point alone:

| Change to the run deck | Operating point |
|---|---|
| as run, dummies biased | fails |
| every dummy removed | fails |
| no HBT mismatch (hbt_bcs in place of its mismatch library) | converges |
| 27 C in place of 125 C, mismatch kept | converges |
| no MOS, resistor or capacitor mismatch, HBT mismatch kept | fails |
| HBT mismatch on the core's units alone, or the bias block's, or the level shifter's | converges |
| HBT mismatch on the tank centre's eight units alone | fails |
| HBT mismatch on the output buffer's units alone | fails |
| HBT mismatch on any one tank-centre unit alone | converges |
| 5, 20 or 50 ohm in each diode's emitter | fails |
| 10 kohm from the tank centre and from the buffer's collector node to VEE | fails |
| `.nodeset` of both nodes at their converged level | fails |
| 2 ohm (tank) and 1 ohm (buffer) between VCC and the diodes | fails |
| self-heating off (`selft=0`) in the 40 diode units | converges |
| collectors on VCC, bases on VCC through 100 ohm (tank) and 50 ohm (buffer) | converges |

So self-heated units with collector joined to base, straight on the supply and in parallel, are what the Newton steps cannot get past once their areas differ. By the kit's thermal resistance (11,400 K/W for a drawn unit) their electro-thermal loop gain at 0.55 mA and 125 C is about 0.2, so the circuit itself is stable and the trouble is the solver's. Emitter ballast did not help, so we did not keep it.

The fix keeps the circuit: the units become followers with their collectors on VCC and their bases on VCC through an rppd, 82 ohm for the tank centre's eight (w=4u l=1u, 1.5 mV at 15 uA of base current) and 41 ohm for the buffer's 32 (w=8u l=1u, 2.2 mV at 53 uA). The tank centre moved by 1 mV at fast_hot (2.7084 to 2.7093 V in the 100 ohm trial).

After the change, on the extracted core with the dummies biased, the dac bench ran all ten fast_hot samples (trim range 5.52 to 5.79 mV, step at most 0.377 mV) and the trim bench ran fast_hot samples 1 and 2 (f0 60.7 and 62.1 dBc after trim).

The VBRF follower's loss of the core_trim operating point with four drawn units (design note *Operating point at ff, -40 C and 3.465 V*) is likely the same kind of failure, parallel self-heated units on the supply, though we did not test it.

Runs: the dac bench's run deck of fast_hot sample 1 under ngspice with `op` in place of the transient, in each form of the table (from `signoff sim signoff/enkdoubler20.toml dac --corner fast_hot --samples 2 --out build/sim-dac-ff`); then `signoff sim signoff/enkdoubler20.toml dac --corner fast_hot -j 4 --out build/sim-dac-ff` and `signoff sim signoff/enkdoubler20.toml trim --corner fast_hot --samples 2 -j 2 --out build/sim-trim-ff`.
