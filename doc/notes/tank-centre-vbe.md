# Tank centre one Vbe under VCC

The tank centre used to hang 0.85 V under VCC on an rppd carrying the quad's 4.4 mA. That drop is flat over temperature, because the current goes as 1/R_rppd, while node X sits two Vbe under VCC (the LO follower's and the quad's). The quad's resting Vce therefore followed two Vbe and fell from 0.92 V at slow_cold to 0.60 V at fast_hot, and its base-collector junction rested at -0.04 to +0.13 V.

The centre now hangs one Vbe under VCC on eight npn13G2 units at 0.55 mA each, whose Vbe is 0.85 V at 27 C like the old drop. The resting Vce then follows one Vbe instead of two. The output followers' collector node had the same problem in reverse, since their emitters ride one Vbe under the tank, so its 0.6 V rppd drop became 32 units at 0.5 mA. Their Vce now rests at one Vbe at every corner.

| Operating point (V) | slow_cold | tt | fast_hot |
|---|---|---|---|
| tank centre, before | 2.287 | 2.447 | 2.610 |
| tank centre, now | 2.226 | 2.451 | 2.708 |
| quad resting Vce, before | 0.92 | 0.79 | 0.60 |
| quad resting Vce, now | 0.84 | 0.78 | 0.67 |
| quad resting Vbc, now | +0.04 | +0.05 | +0.06 |

A drop that followed two Vbe would hold the resting Vce flat, but it would have to be about 1.7 V, and the stack under the tank has no room for that at 3.135 V. One Vbe halves the drift. With the drop at one Vbe the largest Vce of any npn13G2 falls to about 1.25 V at 3.465 V and -40 C (it was 1.56 V on the output follower), while the quad's base-collector junction still swings about 0.45 to 0.6 V forward at the trough of the 2f0 swing. Trading that Vce room for less forward bias would need a drop below one Vbe that still follows it. We did not find one that fits, so the forward peak is recorded at every corner instead (`quad_vbc_max_v` of the top and band benches).

Runs: `signoff sim signoff/enkdoubler20.toml dcop --corner tt,slow_cold,fast_hot --schematic` before and after (the operating point does not depend on the core's extracted capacitance), and the band bench at the three corners on the extracted core.

The units were first diode-connected, collector on base on VCC. That lost the operating point in the dac bench's mismatch samples at fast_hot, so they are now followers with their collectors on VCC and their bases on VCC through 82 ohm (tank) and 41 ohm (buffer), which adds 1.5 and 2.2 mV to the drops (design note *Operating point with self-heated diodes on the supply*).
