# VBRF's follower at wake-up

No npn13G2 may see 1.6 V collector-emitter at 3.465 V. VBRF's follower in the bias block (xqb1 and xqb2: collector cb, base va, emitter VBRF) broke that at every wake-up from EN at 3.465 V.

## Finding

The power bench read no Vce, and the vce_max rows read LO-on transients that start from the operating point, so no row saw the wake-up. Once the power bench read the largest Vce of every npn13G2 group from its operating point through the power-down and the wake-up, it gave these figures (`signoff sim signoff/enkdoubler20.toml power --corner fast_hot` at commit 20cc11d, extracted core, 2 ns largest step):

| Models and temperature, 3.465 V | Follower's largest Vce | After EN rises | Next group |
|---|---|---|---|
| ff, 125 C (fast_hot) | 2.301 V | 105 ns | RF pair, 1.483 V |
| ff, -40 C | 2.556 V | 98 ns | RF pair, 1.408 V |

EN driven through 1 kohm with 1 us edges gave 2.292 V at fast_hot (an edited copy of the wake-vce deck with that bias, ngspice with a 0.5 ns largest step).

## Cause

While EN is low, the copy that sinks the drop resistor's 100 uA (xmca, xmcac) is off, va sits at VCC and VBRF at one small-current Vbe under it (3.12 V at fast_hot), held by its 0.6 pF MIM. At wake-up NBT charges from IREF while NBC, the cascode line, is still low, so NBT passes its level (0.79 V against 0.65 V at fast_hot). When NBC arrives every copy of NBT runs at two to three times its current. Read from the bench's nodes at fast_hot:

| After EN rises | NBT | NBC | va | VBRF | cb | Supply |
|---|---|---|---|---|---|---|
| 90 ns | 0.768 V | 0.636 V | 2.841 V | 2.983 V | 3.465 V | 4.0 mA |
| 100 ns | 0.786 V | 0.975 V | 1.354 V | 2.811 V | 3.465 V | 13.7 mA |
| 105 ns | 0.749 V | 1.010 V | 1.573 V | 1.656 V | 3.465 V | 26.5 mA |
| 110 ns | 0.721 V | 0.953 V | 1.981 V | 1.209 V | 2.564 V | 43.2 mA |
| settled | 0.651 V | 0.987 V | 2.599 V | 1.846 V | 2.810 V | 29.6 mA |

The copy's overshoot pulled va 2 V down while the MIM held VBRF high, so the follower was cut off and cb went to VCC through the collector resistor. The VBRF sink (NBE, NBEC), which also overshoots, then pulled VBRF below its settled level before the follower conducted again.

The old circuit kept the follower under 1.6 V only while it carried current. Its collector resistor dropped 0.7 V at 1 mA, and VBRF sits 1.62 V under VCC at fast_hot, so with the follower off and VBRF at its settled level, cb less VBRF is already 1.62 V. Holding va up with a clamp would not have been enough for that reason. Pulling VBRF and va to VEE with EN low, the fix noted for the RF pair's junction with EN low (design note *RF pair's base-collector junction with EN low*), leaves that resistor with no current, so VCC would stand across the follower's collector and emitter for the whole power-down.

## Fix

The drop below VCC is now two rppd in series, and the follower's collector sits between them. xra1 (2 by 4.5 um) carries the follower's current and the copy's, 0.7 V, and xra2 (1 by 5.7 um) the copy's alone, 0.15 V. The collector then sits the copy's 0.15 V over the base whatever the follower carries, and Vce is one Vbe plus that. When the copy overshoots, the base and collector fall together. With EN low, both rest at VCC with no current, as va and cb did before.

Most of VBRF's drop is now the follower's current, so that current has to be a true copy of IREF at every temperature. Its sink (xmb) was five 10 um fingers against its reference's (xmne) single 5 um one, which gave 10.2 copies at 125 C and 8.9 at -40 C on the ff models. With the collector on the tap, that put VBRF 3 mV over its old level at 125 C and 70 mV over it at -40 C. The sink now takes xmne's 5 um finger and its cascode xmnec's 1.6 um one (10.4 and 10.1 copies), and VBRF lies 8 and 7 mV under its old level there.

| VBRF, dcop bench (V) | tt | slow_cold | fast_hot |
|---|---|---|---|
| collector resistor of its own | 1.5942 | 1.3734 | 1.8464 |
| collector on the drop's tap | 1.5995 | 1.3820 | 1.8382 |

## Results

The follower now peaks at 1.059 to 1.245 V through the power bench's wake-up on the tt, ss and ff models at -40 and 125 C and 3.465 V. Its highest figure is on the ss models at -40 C. The largest Vce of any group is then the RF pair's, 1.414 to 1.464 V. The same holds through EN edges of 10 ns and 1 us through 1 kohm and supply ramps from 0 V over 20 ns and 1 us, in all 30 runs of `make wake-vce` (doc/wake-vce.md). On fast_hot's models at 125 and -40 C the off current moved by under 1% and the wake-up by under 0.2 ns.

Since NBC moved onto a resistor in the reference's branch (design note *The reference's cascode line at wake-up*), nothing overshoots at wake-up, and in `make wake-vce` at 52c3a40 the follower peaks at 0.91 to 1.10 V and the RF pair at 1.00 V.

The wake-vce runs take a 0.5 ns largest step. At the power bench's 2 ns, ngspice stopped with "timestep too small" in the follower at the Schmitt trigger's flip on the 1 us EN edge through 1 kohm, both with the old bias and with the new one.

Runs: `signoff sim signoff/enkdoubler20.toml power --corner fast_hot` before and after the fix, and `signoff sim signoff/enkdoubler20.toml dcop --corner tt,slow_cold,fast_hot` on both biases. The node table, the sink's copies and the VBRF levels on fast_hot's models come from copies of the fast_hot power runs with the bias subcircuit swapped and its nodes saved, run with ngspice alone. All use the extracted core with the schematic blocks. The six netlists and the 24 further runs come from `make wake-vce`.
