# The reference's cascode line at wake-up

No npn13G2 may see 1.6 V collector-emitter at 3.465 V. Woken from EN with 0 dBm of LO on the input, the RF pair broke that at fast_hot and on its models at -40 C.

## Finding

The power bench and `make wake-vce` wake the macro with the LO off, and the top and band benches run the LO with EN high from the operating point, so no row saw a wake-up with the LO on. The wake bench starts from the operating point with EN low and 0 dBm at 10 GHz on the input, raises EN at 5 ns and runs until VBRF and the supply current are back at the on state. On the bias of commit ca2e57a it read (`signoff sim signoff/enkdoubler20.toml wake --corner fast_hot`, extracted core, schematic blocks):

| fast_hot's models, 3.465 V | RF pair's largest Vce | After EN rises |
|---|---|---|
| 125 C | 1.656 V | 116 ns |
| -40 C | 1.715 V | 109 ns |

## Cause

NBC, the cascode line of the l = 1 um family, was a cascode-density diode on 0.2 V of rppd, fed through a PMOS mirror from a 40 uA copy of NBT. At wake-up IREF charges NBT's line at 100 uA, and NBC has no feed until NBT is up. Until NBC arrives the reference's cascode is off, so NBT passes its level (0.87 V against 0.756 V on the ff models at -40 C), and when NBC comes every copy of NBT runs over its current: the tails, the 100 uA copy in VBRF's drop and the PMOS mirror's feed, and through the PMOS mirror NBE and the follower's sink. In the power bench the supply peaked at 1.66 to 1.73 times its settled current, the tails at 2.6 to 3.2 times and the DAC reference at 1.8 to 2.0 times.

VBRF's drop carries the follower's current and the 100 uA copy, so VBRF sagged by about 0.5 V for some 20 ns (1.71 to 1.19 V on the ff models at -40 C, LO off). The RF bases and emitters followed it while the LO followers held node X, so the RF pair's Vce rose by the sag: 1.41 to 1.46 V with the LO off, and about 0.3 V more with the LO's swing on node X and the emitters.

## Attempts

Each ran on a copy of the power deck with the bias swapped, LO off, ff models at 3.465 V, 0.5 ns largest step, ngspice alone (extracted core, schematic blocks):

| Bias | RF pair's largest Vce, -40 C | 125 C | VBRF's lowest, -40 C (settles at 1.713 V) |
|---|---|---|---|
| NBC from the diode | 1.444 V | 1.398 V | 1.19 V |
| a 20 by 0.5 um diode from NBT to the reference's cascode source | 1.146 V | 1.182 V | 1.46 V |
| the same diode 100 um wide | 1.005 V | 1.036 V | 1.57 V |
| a switch across the reference's cascode while NBC is low | 0.986 V | 1.010 V | 1.60 V |
| NBC from a resistor in the reference's branch | 0.866 V | 0.880 V | no sag |

The diode and the switch let the reference sink IREF while NBC is low, but they leave its drain near 0.07 V, so NBT must still rise past its level to carry the current, and it stood 25 to 40 mV high when NBC arrived. The supply then peaked 13 to 30% over its settled current.

## Fix

IREF now reaches NBT through 3.3 kohm of rppd (xrc, 2 by 25.5 um), and NBC is the top of that resistor. NBC sits IREF times 3.3 kohm over NBT, 0.335 V at tt, slow_cold and fast_hot, where the diode gave 0.321 to 0.341 V, so the l = 1 um drains stay at 0.26 to 0.27 V. The drop holds over process and temperature because IREF goes as 1/R_rppd. At wake-up NBC leads NBT from the first nanoamp, so the reference's cascode is on before NBT reaches its level, and NBT rises to it from below. The diode, its rppd and its 40 uA feed are gone, about 0.1 mA of the supply. PBC, the PMOS cascode line, still comes from a 40 uA copy of NBT, which needs no cascode and comes down with NBT.

## Results

The wake bench reads 1.117 V at fast_hot and 1.230 V on its models at -40 C, each at the end of the record, in the on state: nothing overshoots it through the wake-up. In the power bench (LO off) the supply, the tails and the DAC reference now peak at their settled levels, and the largest Vce is 1.06 to 1.09 V at tt, slow_cold and fast_hot and on their models at -40 C, against 1.35 to 1.45 V before.

The wake-up takes 483, 752 and 449 ns at tt, slow_cold and fast_hot against 450, 717 and 419 ns: the DAC reference's overshoot had slewed IDAC faster. The bias currents and VBRF are within 1% after 190 to 232 ns.

Runs: `signoff sim signoff/enkdoubler20.toml wake --corner fast_hot` on both biases, and `signoff sim signoff/enkdoubler20.toml power --corner tt,slow_cold,fast_hot` on both (the peaks read from their power.dat), all on the extracted core with the schematic blocks; the table of attempts from copies of the power deck run with ngspice alone.
