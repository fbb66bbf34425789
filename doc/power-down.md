# Power-down records

EN low powers the macro down. A Schmitt trigger on EN, with a weak pull-down so that a floating pin reads low, opens the switch from the IREF pin to the reference, holds every sink gate line at VEE and every PMOS line at VCC, and cuts the feed of the core's dummy diodes. CI holds the off current and the wake-up with the LO off. These records cover what takes too long for CI, on the extracted core with the schematic bias, level shifter and buffer, and every figure names the folder of its run.

With 0 dBm of LO at 10 GHz and EN low, the current into VCC and IREF 1000 ns after EN falls is 0.39 uA at tt, 0.34 uA at slow_cold, 0.49 uA at fast_hot, against a limit of 10 uA, and it is still falling at tt, slow_cold, fast_hot. With EN low the LO forward-biases a junction further than in the on state in the RF pair at tt, VBRF follower at tt, RF pair at slow_cold, VBRF follower at slow_cold, RF pair at fast_hot, VBRF follower at fast_hot. Slow EN edges of 1 us switch the Schmitt trigger once each, and the tail current leaves and returns as it should, at 3 of 3 corners run. After a 3 ns EN glitch the bias returns to its prior state without oscillating in 6 of 6 runs. With EN held at half of VCC the bias stays off from 0 at tt, on from VCC at tt, off from 0 at slow_cold, on from VCC at slow_cold, off from 0 at fast_hot, on from VCC at fast_hot. From a supply ramp the tail current, VBRF and the DAC reference reach their settled on-state levels in 6 of 6 start-up runs. With and without the HBTs' self-heating the CI power bench's off state draws 0.113 against 0.113 uA and wakes in 483.3 against 483.4 ns at tt, with 1 and 0 NaN messages; 0.087 against 0.087 uA and wakes in 752.5 against 752.5 ns at slow_cold, with 1 and 0 NaN messages; 0.184 against 0.184 uA and wakes in 448.8 against 448.8 ns at fast_hot, with 1 and 0 NaN messages.

## Off current with the LO on

EN falls 5 ns into the run over 1 ns and stays low for 1 us, with 0 dBm at 10 GHz on the input (4 ps largest step). Each figure is the current into VCC and the IREF pin averaged over the 20 LO cycles that end that long after EN starts to fall. The limit is 10 uA at the last time. The current is still falling when the last figure lies more than 1% under the one before.

| Corner | 10 ns (uA) | 30 ns (uA) | 100 ns (uA) | 300 ns (uA) | 1000 ns (uA) | Still falling | Result | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|---|
| tt | 120.548 | 14.037 | 12.248 | 3.862 | 0.392 | yes | pass | `build/power-records/lo-on/tt/off` |
| slow_cold | 127.115 | 11.917 | 7.611 | 3.448 | 0.339 | yes | pass | `build/power-records/lo-on/slow_cold/off` |
| fast_hot | 133.572 | 18.412 | 18.346 | 4.820 | 0.494 | yes | pass | `build/power-records/lo-on/fast_hot/off` |

The largest forward base-collector (Vbc) and base-emitter (Vbe) voltage of each npn13G2 group, with EN low (from the end of EN's fall to the end of the run above) and in the on state (EN high, the same LO, 2 to 10 ns). The LO must forward-bias no junction further with EN low than in the on state, by more than 10 mV.

| Corner | Group | Vbc on (V) | Vbc off (V) | Vbe on (V) | Vbe off (V) | Result | Runs (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|
| tt | RF pair | -0.068 | 0.472 | 0.794 | 0.794 | FAIL | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | quad | 0.590 | 0.590 | 0.896 | 0.896 | pass | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | level shifter followers | 0.206 | 0.207 | 0.812 | 0.812 | pass | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | tank centre | 0.003 | 0.003 | 0.857 | 0.858 | pass | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | buffer collector followers | 0.002 | 0.004 | 0.846 | 0.846 | pass | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | buffer | 0.343 | 0.342 | 0.935 | 0.934 | pass | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | VBRF follower | -0.156 | 0.000 | 0.845 | 0.845 | FAIL | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| slow_cold | RF pair | -0.002 | 0.581 | 0.863 | 0.863 | FAIL | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | quad | 0.637 | 0.637 | 0.964 | 0.964 | pass | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | level shifter followers | 0.212 | 0.212 | 0.878 | 0.878 | pass | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | tank centre | 0.003 | 0.003 | 0.917 | 0.917 | pass | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | buffer collector followers | 0.003 | 0.006 | 0.904 | 0.904 | pass | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | buffer | 0.420 | 0.420 | 1.010 | 1.010 | pass | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | VBRF follower | -0.156 | 0.000 | 0.906 | 0.906 | FAIL | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| fast_hot | RF pair | -0.183 | 0.304 | 0.687 | 0.687 | FAIL | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | quad | 0.524 | 0.525 | 0.799 | 0.799 | pass | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | level shifter followers | 0.198 | 0.200 | 0.712 | 0.712 | pass | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | tank centre | 0.003 | 0.003 | 0.765 | 0.765 | pass | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | buffer collector followers | 0.001 | 0.003 | 0.756 | 0.756 | pass | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | buffer | 0.266 | 0.265 | 0.835 | 0.835 | pass | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | VBRF follower | -0.157 | 0.000 | 0.754 | 0.754 | FAIL | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |

## Power-down in the middle of a trimmed run

Not run in this record: `python3 benches/power_records.py --skip-mid-run` leaves out the trim bench's samples and the mid-run power-downs, which take about 3.4 CPU hours a sample at slow_cold. The figures of the last record that ran them stand in the pending row wake-lo-on.

## Slow EN edges

With the LO off, EN falls over 1 us from 0.1 us, stays low 3 us, and rises over 1 us, with the run going on 3 us after that (0.5 ns largest step). The Schmitt output (v(xdut.xbias.off)) must cross VCC/2 exactly once on each edge. The peak current is the largest current into VCC and IREF while EN lies between 0.3 and 0.7 of VCC. The tail current (i(l.xdut.xlep.lcoil)) must fall under 0.1% of its on value before EN rises, and end within 1% of it. Each level is a 100 ns average.

| Corner | Crossings, fall | Crossings, rise | Peak current, fall (mA) | Peak current, rise (mA) | Tail on (mA) | Tail before the rise (nA) | Tail at the end (mA) | Back within 1% after the rise (ns) | Result | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 25.67 | 0.79 | 2.2072 | 13.87 | 2.2072 | 0 | pass | `build/power-records/slow-edges/tt` |
| slow_cold | 1 | 1 | 22.33 | 0.52 | 2.0213 | 7.13 | 2.0213 | 0 | pass | `build/power-records/slow-edges/slow_cold` |
| fast_hot | 1 | 1 | 29.76 | 2.38 | 2.4102 | 26.83 | 2.4102 | 0 | pass | `build/power-records/slow-edges/fast_hot` |

## EN glitches

With the LO off, EN carries a 3 ns glitch of full swing with 0.5 ns edges: low-going from the on state at 0.1 us, and high-going from the off state at 3.1 us, after EN fell at 0.1 us. Each run goes on 3 us after the glitch (0.5 ns largest step). The Schmitt output may follow the glitch or not, so it crosses VCC/2 no more than twice from the glitch on. From the on state the tail current must end within 1% of its value before the glitch, and from the off state the current into VCC and IREF must end under 10 uA. Each level is a 100 ns average.

| Corner | Glitch | Crossings | Before | At the end | Back within 1% after (ns) | Result | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|
| tt | low-going, from on | 2 | tail 2.2072 mA | tail 2.2072 mA (+0.000%) | 136 | pass | `build/power-records/glitch/tt/from_on` |
| tt | high-going, from off | 2 | 0.113 uA | 0.057 uA |  | pass | `build/power-records/glitch/tt/from_off` |
| slow_cold | low-going, from on | 2 | tail 2.0213 mA | tail 2.0213 mA (-0.000%) | 143 | pass | `build/power-records/glitch/slow_cold/from_on` |
| slow_cold | high-going, from off | 2 | 0.087 uA | 0.042 uA |  | pass | `build/power-records/glitch/slow_cold/from_off` |
| fast_hot | low-going, from on | 2 | tail 2.4102 mA | tail 2.4102 mA (-0.000%) | 131 | pass | `build/power-records/glitch/fast_hot/from_on` |
| fast_hot | high-going, from off | 2 | 0.184 uA | 0.113 uA |  | pass | `build/power-records/glitch/fast_hot/from_off` |

## EN held between the thresholds

With the LO off, EN is brought to half of VCC over 1 ns and held 2 us, from VCC at 0.1 us, or from 0 at 3.1 us after EN fell at 0.1 us (2 ns largest step). The current into VCC and IREF and the tail current are the averages over the hold's last 100 ns, beside the current over the 100 ns before that. The requirement is a defined state: the Schmitt output must sit within 10% of a rail.

| Corner | From | Schmitt output (of VCC) | State | Current (uA) | Current 100 ns earlier (uA) | Tail (mA) | Result | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.000 | off | 121.35 | 121.35 | 0.0000 | pass | `build/power-records/mid-level/tt/from_low` |
| tt | VCC | 0.000 | on | 25633.56 | 25633.56 | 2.2072 | pass | `build/power-records/mid-level/tt/from_high` |
| slow_cold | 0 | 1.000 | off | 108.30 | 108.30 | 0.0000 | pass | `build/power-records/mid-level/slow_cold/from_low` |
| slow_cold | VCC | 0.000 | on | 22294.02 | 22294.02 | 2.0213 | pass | `build/power-records/mid-level/slow_cold/from_high` |
| fast_hot | 0 | 1.000 | off | 123.36 | 123.37 | 0.0000 | pass | `build/power-records/mid-level/fast_hot/from_low` |
| fast_hot | VCC | 0.001 | on | 29734.12 | 29734.12 | 2.4102 | pass | `build/power-records/mid-level/fast_hot/from_high` |

## Start-up

With the LO off, VCC is ramped from 0 to the corner's supply over 1 us by a source of the record's own, which stands in for the bench's supply source and leaves the rest of the bench's circuit as it is. EN is either tied to VCC, or held low and raised over 1 ns 1 us after VCC is up (2 ns largest step). Every run starts from 0 V, so the start-up is shown by the transient alone. Each signal must come within 1% of its level in the CI power bench's settled on state (its last 100 ns) and stay there. The time is counted from the start of the ramp when EN is tied to VCC, and from EN starting to rise otherwise.

| Corner | EN | Signal | CI settled on state | Final level | Within 1% after (ns) | Result | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|
| tt | tied to VCC | tail | 2.2072 mA | 2.2072 mA | 1026 | pass | `build/power-records/start-up/tt/en_tied` |
| tt | tied to VCC | VBRF | 1.5995 V | 1.5995 V | 1018 | pass | `build/power-records/start-up/tt/en_tied` |
| tt | tied to VCC | DAC reference | 4.5118 uA | 4.5118 uA | 1037 | pass | `build/power-records/start-up/tt/en_tied` |
| tt | rising late | tail | 2.2072 mA | 2.2072 mA | 213 | pass | `build/power-records/start-up/tt/en_late` |
| tt | rising late | VBRF | 1.5995 V | 1.5995 V | 205 | pass | `build/power-records/start-up/tt/en_late` |
| tt | rising late | DAC reference | 4.5118 uA | 4.5118 uA | 224 | pass | `build/power-records/start-up/tt/en_late` |
| slow_cold | tied to VCC | tail | 2.0213 mA | 2.0213 mA | 1071 | pass | `build/power-records/start-up/slow_cold/en_tied` |
| slow_cold | tied to VCC | VBRF | 1.3819 V | 1.3819 V | 1065 | pass | `build/power-records/start-up/slow_cold/en_tied` |
| slow_cold | tied to VCC | DAC reference | 4.1327 uA | 4.1327 uA | 1080 | pass | `build/power-records/start-up/slow_cold/en_tied` |
| slow_cold | rising late | tail | 2.0213 mA | 2.0213 mA | 231 | pass | `build/power-records/start-up/slow_cold/en_late` |
| slow_cold | rising late | VBRF | 1.3819 V | 1.3819 V | 225 | pass | `build/power-records/start-up/slow_cold/en_late` |
| slow_cold | rising late | DAC reference | 4.1327 uA | 4.1327 uA | 241 | pass | `build/power-records/start-up/slow_cold/en_late` |
| fast_hot | tied to VCC | tail | 2.4102 mA | 2.4102 mA | 1021 | pass | `build/power-records/start-up/fast_hot/en_tied` |
| fast_hot | tied to VCC | VBRF | 1.8381 V | 1.8381 V | 1006 | pass | `build/power-records/start-up/fast_hot/en_tied` |
| fast_hot | tied to VCC | DAC reference | 4.9496 uA | 4.9496 uA | 1033 | pass | `build/power-records/start-up/fast_hot/en_tied` |
| fast_hot | rising late | tail | 2.4102 mA | 2.4102 mA | 203 | pass | `build/power-records/start-up/fast_hot/en_late` |
| fast_hot | rising late | VBRF | 1.8381 V | 1.8381 V | 192 | pass | `build/power-records/start-up/fast_hot/en_late` |
| fast_hot | rising late | DAC reference | 4.9496 uA | 4.9496 uA | 215 | pass | `build/power-records/start-up/fast_hot/en_late` |

## Off state without self-heating

The CI power bench's deck runs at every corner as signoff wrote it, and again from copies of its deck and netlist with selft=0 on every npn13G2 instance. Both are read by the power bench's own post (python3 benches/post.py power). The NaN count is the number of times the log says that the kit's temperature limiting function received NaN.

| Corner | npn13G2 self-heating | Off current (uA) | Wake-up (ns) | NaN messages | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|
| tt | on (as CI runs it) | 0.113 | 483.3 | 1 | `build/power-records/power/spec/power/tt` |
| tt | off, selft=0 on 196 instances | 0.113 | 483.4 | 0 | `build/power-records/selft0/tt` |
| slow_cold | on (as CI runs it) | 0.087 | 752.5 | 1 | `build/power-records/power/spec/power/slow_cold` |
| slow_cold | off, selft=0 on 196 instances | 0.087 | 752.5 | 0 | `build/power-records/selft0/slow_cold` |
| fast_hot | on (as CI runs it) | 0.184 | 448.8 | 1 | `build/power-records/power/spec/power/fast_hot` |
| fast_hot | off, selft=0 on 196 instances | 0.184 | 448.8 | 0 | `build/power-records/selft0/fast_hot` |

## Runs

Made by `make power-records` (`python3 benches/power_records.py --jobs 6 --skip-mid-run`) at commit fe009e7, with at most 6 ngspice runs at once, each on one thread. The netlists come from these signoff commands, which also give the CI power bench's figures and the trim codes:

- `signoff sim signoff/enkdoubler20.toml power --corner tt,slow_cold,fast_hot -j 3 --out build/power-records/power`

Every other run is a deck of this script's in its own folder under build/power-records, beside its log and its waveforms, that includes the header and cells.spice of the signoff run of its corner or sample (the CI power bench's for the nominal corners, the trim bench's for a sample), the top level, the bench's source and the code drivers, and runs there as `ngspice -b NAME.sp` with signoff's .spiceinit.

This document was rewritten by `python3 benches/power_records.py --reuse`, which read the runs that an earlier `make power-records` had left in build/power-records, their decks unchanged, and ran none of them again.

## Failures

- junctions at tt: the RF pair sees Vbc 0.472 V and Vbe 0.794 V with EN low against -0.068 V and 0.794 V on
- junctions at tt: the VBRF follower sees Vbc 0.000 V and Vbe 0.845 V with EN low against -0.156 V and 0.845 V on
- junctions at slow_cold: the RF pair sees Vbc 0.581 V and Vbe 0.863 V with EN low against -0.002 V and 0.863 V on
- junctions at slow_cold: the VBRF follower sees Vbc 0.000 V and Vbe 0.906 V with EN low against -0.156 V and 0.906 V on
- junctions at fast_hot: the RF pair sees Vbc 0.304 V and Vbe 0.687 V with EN low against -0.183 V and 0.687 V on
- junctions at fast_hot: the VBRF follower sees Vbc 0.000 V and Vbe 0.754 V with EN low against -0.157 V and 0.754 V on
