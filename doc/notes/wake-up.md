# Wake-up from power-down

With EN low the bias block pulls every NMOS gate line to VEE and every PMOS line to VCC, and opens the IREF pin. At wake-up each line has to be charged again, and three things set how long that takes.

## The trim DAC's gate line

The first cut gated IDAC and left the trim DAC as it was. The DAC's gate line holds the gates of 35 units of 4 by 50 um, about 30 pF, and only the 4.4 uA into IDAC charges it. From an empty line it took 9.5 us to bring the output difference within 0.1 code of its settled value at code 31, and the line was within 1% after 7.0 us. Once near its level the line settles with C over the gm of the four reference units, about 1.7 us, so no boost of the charging current alone can bring it within 0.1 code in a microsecond.

The reference units' drains now sense the current on their own node (refd, under the reference cascode), and an NMOS follower from VCC drives the gate line, with an rppd sink. In the schematic trial the loop needed about 1 pF on IDAC. With 0.5 pF it ran into a limit cycle at start-up in every corner, because the follower can only pull the line up and the sink pulls it down slowly. On the extracted core it takes 1.27 pF (design note *Compensation of the DAC's reference follower*). The settled output difference is the same as before to five figures.

## The order of the lines

NBC, the cascode line of the reference itself, came from a 10 uA copy of NBT. At wake-up it trailed NBT by about 40 ns, and while it was low the reference could not sink the IREF current, so NBT rose past its level and the tails overshot to 7.2 mA (3.3 times their current) at slow_cold. The cascode lines then came from 40 uA copies, and the overshoot at slow_cold was 2.6 mA against 2.0 mA. NBC now sits on a resistor in the reference's own branch and leads NBT, so the tails no longer overshoot (design note *The reference's cascode line at wake-up*).

## IDAC's slew

Even with the follower, IDAC has to rise about 2.1 V on 4.4 uA into its 1 pF, which took 480 ns and set the wake-up. A follower from 0.59 VCC now lifts IDAC to 1.0 to 1.5 V as soon as EN rises. Once the DAC reference runs, IDAC sits at least 0.45 V above the follower's source level, so the follower carries no current then.

## Results

| Corner | Follower, 10 uA cascode copies | 40 uA copies and the precharge |
|---|---|---|
| tt | 710 ns | 430 ns |
| slow_cold | 806 ns | 539 ns |
| fast_hot | 617 ns | 385 ns |

Figures are the time from EN rising to the last of the tail currents, VBRF, the DAC reference within 1% and the DAC output difference within 0.1 code, with 1 pF on IDAC. The DAC without the follower was run on the DAC block alone, with its 4.4 uA switched on at once (9.5 us at tt).

Runs: ngspice on the top level with the schematic core and a schematic trim DAC with the follower, LO off, code 31, EN low from the operating point and rising after 2 us. The power bench's figures on the extracted core are in the README.
