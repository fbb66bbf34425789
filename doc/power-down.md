# Power-down records

EN low powers the macro down. A Schmitt trigger on EN, with a weak pull-down so that a floating pin reads low, opens the switch from the IREF pin to the tail gate line, holds every sink gate line at VEE and every PMOS line at VCC, and cuts the feed of the core's dummy diodes. CI holds the off current and the wake-up with the LO off. These records cover what takes too long for CI, on the extracted core with the schematic bias, level shifter and buffer, and every figure names the folder of its run.

With 0 dBm of LO at 10 GHz and EN low, the current into VCC and IREF 1000 ns after EN falls is 0.39 uA at tt, 0.34 uA at slow_cold, 0.52 uA at fast_hot, against a limit of 10 uA, and it is still falling at tt, slow_cold, fast_hot. With EN low the LO forward-biases a junction further than in the on state in the RF pair at tt, VBRF follower at tt, RF pair at slow_cold, VBRF follower at slow_cold, RF pair at fast_hot, VBRF follower at fast_hot. A power-down of 300 ns in the middle of a trimmed run with the LO on leaves 2f0, f0 and f0's part along the trim axis within their limits in 1 of 3 samples run. Slow EN edges of 1 us switch the Schmitt trigger once each, and the tail current leaves and returns as it should, at 3 of 3 corners run. After a 3 ns EN glitch the bias returns to its prior state without oscillating in 6 of 6 runs. With EN held at half of VCC the bias stays off from 0 at tt, on from VCC at tt, off from 0 at slow_cold, on from VCC at slow_cold, off from 0 at fast_hot, on from VCC at fast_hot. From a supply ramp the tail current, VBRF and the DAC reference reach their settled on-state levels in 6 of 6 start-up runs. With and without the HBTs' self-heating the CI power bench's off state draws 0.113 against 0.113 uA and wakes in 450.4 against 450.4 ns at tt, with 1 and 0 NaN messages; 0.087 against 0.087 uA and wakes in 716.9 against 717.0 ns at slow_cold, with 1 and 0 NaN messages; 0.186 against 0.186 uA and wakes in 419.3 against 419.3 ns at fast_hot, with 1 and 0 NaN messages.

## Off current with the LO on

EN falls 5 ns into the run over 1 ns and stays low for 1 us, with 0 dBm at 10 GHz on the input (4 ps largest step). Each figure is the current into VCC and the IREF pin averaged over the 20 LO cycles that end that long after EN starts to fall. The limit is 10 uA at the last time. The current is still falling when the last figure lies more than 1% under the one before.

| Corner | 10 ns (uA) | 30 ns (uA) | 100 ns (uA) | 300 ns (uA) | 1000 ns (uA) | Still falling | Result | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|---|
| tt | 108.291 | 12.782 | 12.087 | 3.830 | 0.388 | yes | pass | `build/power-records/lo-on/tt/off` |
| slow_cold | 107.064 | 10.547 | 7.466 | 3.410 | 0.340 | yes | pass | `build/power-records/lo-on/slow_cold/off` |
| fast_hot | 136.948 | 16.924 | 18.188 | 4.825 | 0.519 | yes | pass | `build/power-records/lo-on/fast_hot/off` |

The largest forward base-collector (Vbc) and base-emitter (Vbe) voltage of each npn13G2 group, with EN low (from the end of EN's fall to the end of the run above) and in the on state (EN high, the same LO, 2 to 10 ns). The LO must forward-bias no junction further with EN low than in the on state, by more than 10 mV.

| Corner | Group | Vbc on (V) | Vbc off (V) | Vbe on (V) | Vbe off (V) | Result | Runs (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|
| tt | RF pair | -0.088 | 0.494 | 0.798 | 0.798 | FAIL | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | quad | 0.625 | 0.625 | 0.904 | 0.904 | pass | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | level shifter followers | 0.204 | 0.204 | 0.812 | 0.812 | pass | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | tank centre | 0.003 | 0.003 | 0.857 | 0.857 | pass | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | buffer collector followers | 0.002 | 0.005 | 0.846 | 0.846 | pass | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | buffer | 0.386 | 0.387 | 0.942 | 0.941 | pass | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| tt | VBRF follower | -0.256 | 0.123 | 0.842 | 0.842 | FAIL | `build/power-records/lo-on/tt/on`, `build/power-records/lo-on/tt/off` |
| slow_cold | RF pair | -0.023 | 0.601 | 0.866 | 0.866 | FAIL | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | quad | 0.673 | 0.673 | 0.973 | 0.973 | pass | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | level shifter followers | 0.208 | 0.209 | 0.879 | 0.879 | pass | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | tank centre | 0.003 | 0.003 | 0.916 | 0.916 | pass | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | buffer collector followers | 0.003 | 0.006 | 0.904 | 0.904 | pass | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | buffer | 0.456 | 0.456 | 1.015 | 1.015 | pass | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| slow_cold | VBRF follower | -0.294 | 0.180 | 0.901 | 0.901 | FAIL | `build/power-records/lo-on/slow_cold/on`, `build/power-records/lo-on/slow_cold/off` |
| fast_hot | RF pair | -0.187 | 0.321 | 0.691 | 0.691 | FAIL | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | quad | 0.551 | 0.552 | 0.806 | 0.806 | pass | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | level shifter followers | 0.197 | 0.198 | 0.711 | 0.711 | pass | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | tank centre | 0.003 | 0.003 | 0.765 | 0.765 | pass | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | buffer collector followers | 0.001 | 0.003 | 0.756 | 0.756 | pass | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | buffer | 0.304 | 0.303 | 0.842 | 0.841 | pass | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |
| fast_hot | VBRF follower | -0.210 | 0.042 | 0.752 | 0.752 | FAIL | `build/power-records/lo-on/fast_hot/on`, `build/power-records/lo-on/fast_hot/off` |

## Power-down in the middle of a trimmed run

Each mismatch sample runs at the code that the trim bench held for it, at its corner's own temperature and supply, with 0 dBm at 10 GHz (4 ps largest step). Two windows of 10 cycles end at 5 and 6 ns, EN then falls over 1 ns and stays low for 300 ns, and the last window of 10 cycles starts after EN's rise by the CI power bench's wake-up at that corner, rounded up to the next 50 ns. The trim axis and step are the die's own, as the trim search takes them: f0 at code 24 less f0 at code 16, both read by the search at 27 C and 3.3 V and printed in the trim bench's log, and one step is an eighth of it. The changes are taken against the window just before EN falls, and the change between the two before-windows shows what the comparison can resolve. Limits: 2f0 within 1 dB, f0 at least 35 dBc under 2f0 after the wake-up, f0 along the trim axis within 0.1 step, and each before-window change under its limit.

| Corner | Sample | Code | Window after EN rises (ns) | 2f0 before (dBm) | 2f0 change (dB) | Between before-windows (dB) | f0 after (dBc) | Along change (steps) | Between before-windows (steps) | Result | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 5 | 500.5 | 2.429 | +0.000 | -0.000 | 63.4 | -0.009 | -0.064 | pass | `build/power-records/mid-run/tt_sample_1` |
| tt | 2 | 11 | 500.5 | 2.462 | +0.001 | -0.000 | 62.7 | -0.225 | +0.076 | FAIL | `build/power-records/mid-run/tt_sample_2` |
| slow_cold | 1 | | | | | | | | | FAIL | |
| slow_cold | 2 | | | | | | | | | FAIL | |
| fast_hot | 1 | 6 | 450.5 | 0.953 | -0.002 | -0.003 | 56.7 | -0.007 | -0.207 | FAIL | `build/power-records/mid-run/fast_hot_sample_1` |
| fast_hot | 2 | | | | | | | | | FAIL | |

The held codes and the trim axes come from these trim bench runs:

- tt sample 1: code 5, step 0.2195 mV along the axis, f0 64.4 dBc as the bench held it, in `build/power-records/trim/tt/spec/trim/tt_sample_1`
- tt sample 2: code 11, step 0.2060 mV along the axis, f0 67.5 dBc as the bench held it, in `build/power-records/trim/tt/spec/trim/tt_sample_2`
- slow_cold sample 1: code 6, step 0.2127 mV along the axis, f0 58.3 dBc as the bench held it, in `build/power-records/trim/slow_cold/spec/trim/slow_cold_sample_1`
- slow_cold sample 2: code 11, step 0.1995 mV along the axis, f0 62.3 dBc as the bench held it, in `build/power-records/trim/slow_cold/spec/trim/slow_cold_sample_2`
- fast_hot sample 1: code 6, step 0.2142 mV along the axis, f0 56.1 dBc as the bench held it, in `build/power-records/trim/fast_hot/spec/trim/fast_hot_sample_1`
- fast_hot sample 2: code 11, step 0.2018 mV along the axis, f0 58.5 dBc as the bench held it, in `build/power-records/trim/fast_hot/spec/trim/fast_hot_sample_2`

## Slow EN edges

With the LO off, EN falls over 1 us from 0.1 us, stays low 3 us, and rises over 1 us, with the run going on 3 us after that (0.5 ns largest step). The Schmitt output (v(xdut.xbias.off)) must cross VCC/2 exactly once on each edge. The peak current is the largest current into VCC and IREF while EN lies between 0.3 and 0.7 of VCC. The tail current (i(l.xdut.xlep.lcoil)) must fall under 0.1% of its on value before EN rises, and end within 1% of it. Each level is a 100 ns average.

| Corner | Crossings, fall | Crossings, rise | Peak current, fall (mA) | Peak current, rise (mA) | Tail on (mA) | Tail before the rise (nA) | Tail at the end (mA) | Back within 1% after the rise (ns) | Result | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 25.71 | 0.55 | 2.2071 | 13.72 | 2.2071 | 0 | pass | `build/power-records/slow-edges/tt` |
| slow_cold | 1 | 1 | 22.32 | 0.53 | 2.0214 | 7.13 | 2.0214 | 0 | pass | `build/power-records/slow-edges/slow_cold` |
| fast_hot | 1 | 1 | 29.85 | 0.70 | 2.4103 | 26.80 | 2.4103 | 0 | pass | `build/power-records/slow-edges/fast_hot` |

## EN glitches

With the LO off, EN carries a 3 ns glitch of full swing with 0.5 ns edges: low-going from the on state at 0.1 us, and high-going from the off state at 3.1 us, after EN fell at 0.1 us. Each run goes on 3 us after the glitch (0.5 ns largest step). The Schmitt output may follow the glitch or not, so it crosses VCC/2 no more than twice from the glitch on. From the on state the tail current must end within 1% of its value before the glitch, and from the off state the current into VCC and IREF must end under 10 uA. Each level is a 100 ns average.

| Corner | Glitch | Crossings | Before | At the end | Back within 1% after (ns) | Result | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|
| tt | low-going, from on | 2 | tail 2.2071 mA | tail 2.2071 mA (-0.000%) | 159 | pass | `build/power-records/glitch/tt/from_on` |
| tt | high-going, from off | 2 | 0.113 uA | 0.057 uA |  | pass | `build/power-records/glitch/tt/from_off` |
| slow_cold | low-going, from on | 2 | tail 2.0214 mA | tail 2.0214 mA (-0.000%) | 178 | pass | `build/power-records/glitch/slow_cold/from_on` |
| slow_cold | high-going, from off | 2 | 0.087 uA | 0.042 uA |  | pass | `build/power-records/glitch/slow_cold/from_off` |
| fast_hot | low-going, from on | 2 | tail 2.4103 mA | tail 2.4103 mA (-0.000%) | 156 | pass | `build/power-records/glitch/fast_hot/from_on` |
| fast_hot | high-going, from off | 2 | 0.186 uA | 0.115 uA |  | pass | `build/power-records/glitch/fast_hot/from_off` |

## EN held between the thresholds

With the LO off, EN is brought to half of VCC over 1 ns and held 2 us, from VCC at 0.1 us, or from 0 at 3.1 us after EN fell at 0.1 us (2 ns largest step). The current into VCC and IREF and the tail current are the averages over the hold's last 100 ns, beside the current over the 100 ns before that. The requirement is a defined state: the Schmitt output must sit within 10% of a rail.

| Corner | From | Schmitt output (of VCC) | State | Current (uA) | Current 100 ns earlier (uA) | Tail (mA) | Result | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.000 | off | 121.35 | 121.35 | 0.0000 | pass | `build/power-records/mid-level/tt/from_low` |
| tt | VCC | 0.000 | on | 25672.79 | 25672.79 | 2.2071 | pass | `build/power-records/mid-level/tt/from_high` |
| slow_cold | 0 | 1.000 | off | 108.30 | 108.30 | 0.0000 | pass | `build/power-records/mid-level/slow_cold/from_low` |
| slow_cold | VCC | 0.000 | on | 22279.23 | 22279.23 | 2.0214 | pass | `build/power-records/mid-level/slow_cold/from_high` |
| fast_hot | 0 | 1.000 | off | 123.37 | 123.37 | 0.0000 | pass | `build/power-records/mid-level/fast_hot/from_low` |
| fast_hot | VCC | 0.001 | on | 29825.39 | 29825.39 | 2.4103 | pass | `build/power-records/mid-level/fast_hot/from_high` |

## Start-up

With the LO off, VCC is ramped from 0 to the corner's supply over 1 us by a source of the record's own, which stands in for the bench's supply source and leaves the rest of the bench's circuit as it is. EN is either tied to VCC, or held low and raised over 1 ns 1 us after VCC is up (2 ns largest step). Every run starts from 0 V, so the start-up is shown by the transient alone. Each signal must come within 1% of its level in the CI power bench's settled on state (its last 100 ns) and stay there. The time is counted from the start of the ramp when EN is tied to VCC, and from EN starting to rise otherwise.

| Corner | EN | Signal | CI settled on state | Final level | Within 1% after (ns) | Result | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|---|---|
| tt | tied to VCC | tail | 2.2071 mA | 2.2071 mA | 948 | pass | `build/power-records/start-up/tt/en_tied` |
| tt | tied to VCC | VBRF | 1.5942 V | 1.5942 V | 997 | pass | `build/power-records/start-up/tt/en_tied` |
| tt | tied to VCC | DAC reference | 4.5118 uA | 4.5118 uA | 956 | pass | `build/power-records/start-up/tt/en_tied` |
| tt | rising late | tail | 2.2071 mA | 2.2071 mA | 222 | pass | `build/power-records/start-up/tt/en_late` |
| tt | rising late | VBRF | 1.5942 V | 1.5942 V | 215 | pass | `build/power-records/start-up/tt/en_late` |
| tt | rising late | DAC reference | 4.5118 uA | 4.5118 uA | 232 | pass | `build/power-records/start-up/tt/en_late` |
| slow_cold | tied to VCC | tail | 2.0214 mA | 2.0214 mA | 1048 | pass | `build/power-records/start-up/slow_cold/en_tied` |
| slow_cold | tied to VCC | VBRF | 1.3734 V | 1.3734 V | 1042 | pass | `build/power-records/start-up/slow_cold/en_tied` |
| slow_cold | tied to VCC | DAC reference | 4.1323 uA | 4.1323 uA | 1058 | pass | `build/power-records/start-up/slow_cold/en_tied` |
| slow_cold | rising late | tail | 2.0214 mA | 2.0214 mA | 253 | pass | `build/power-records/start-up/slow_cold/en_late` |
| slow_cold | rising late | VBRF | 1.3734 V | 1.3734 V | 247 | pass | `build/power-records/start-up/slow_cold/en_late` |
| slow_cold | rising late | DAC reference | 4.1323 uA | 4.1323 uA | 262 | pass | `build/power-records/start-up/slow_cold/en_late` |
| fast_hot | tied to VCC | tail | 2.4103 mA | 2.4103 mA | 856 | pass | `build/power-records/start-up/fast_hot/en_tied` |
| fast_hot | tied to VCC | VBRF | 1.8464 V | 1.8464 V | 996 | pass | `build/power-records/start-up/fast_hot/en_tied` |
| fast_hot | tied to VCC | DAC reference | 4.9494 uA | 4.9494 uA | 859 | pass | `build/power-records/start-up/fast_hot/en_tied` |
| fast_hot | rising late | tail | 2.4103 mA | 2.4103 mA | 214 | pass | `build/power-records/start-up/fast_hot/en_late` |
| fast_hot | rising late | VBRF | 1.8464 V | 1.8464 V | 202 | pass | `build/power-records/start-up/fast_hot/en_late` |
| fast_hot | rising late | DAC reference | 4.9494 uA | 4.9494 uA | 225 | pass | `build/power-records/start-up/fast_hot/en_late` |

## Off state without self-heating

The CI power bench's deck runs at every corner as signoff wrote it, and again from copies of its deck and netlist with selft=0 on every npn13G2 instance. Both are read by the power bench's own post (python3 benches/post.py power). The NaN count is the number of times the log says that the kit's temperature limiting function received NaN.

| Corner | npn13G2 self-heating | Off current (uA) | Wake-up (ns) | NaN messages | Run (extracted core, schematic blocks) |
|---|---|---|---|---|---|
| tt | on (as CI runs it) | 0.113 | 450.4 | 1 | `build/power-records/power/spec/power/tt` |
| tt | off, selft=0 on 196 instances | 0.113 | 450.4 | 0 | `build/power-records/selft0/tt` |
| slow_cold | on (as CI runs it) | 0.087 | 716.9 | 1 | `build/power-records/power/spec/power/slow_cold` |
| slow_cold | off, selft=0 on 196 instances | 0.087 | 717.0 | 0 | `build/power-records/selft0/slow_cold` |
| fast_hot | on (as CI runs it) | 0.186 | 419.3 | 1 | `build/power-records/power/spec/power/fast_hot` |
| fast_hot | off, selft=0 on 196 instances | 0.186 | 419.3 | 0 | `build/power-records/selft0/fast_hot` |

## Runs

Made by `make power-records` (`python3 benches/power_records.py --jobs N`) at commit 0398704-dirty, with at most N ngspice runs at once, each on one thread. The netlists come from these signoff commands, which also give the CI power bench's figures and the trim codes:

- `signoff sim signoff/enkdoubler20.toml power --corner tt,slow_cold,fast_hot -j 3 --out build/power-records/power`
- `signoff sim signoff/enkdoubler20.toml trim --corner tt --samples 2 -j 2 --out build/power-records/trim/tt`
- `signoff sim signoff/enkdoubler20.toml trim --corner slow_cold --samples 2 -j 2 --out build/power-records/trim/slow_cold`
- `signoff sim signoff/enkdoubler20.toml trim --corner fast_hot --samples 2 -j 2 --out build/power-records/trim/fast_hot`

Every other run is a deck of this script's in its own folder under build/power-records, beside its log and its waveforms, that includes the header and cells.spice of the signoff run of its corner or sample (the CI power bench's for the nominal corners, the trim bench's for a sample), the top level, the bench's source and the code drivers, and runs there as `ngspice -b NAME.sp` with signoff's .spiceinit.

The target's runs took 873 CPU minutes.

## Failures

- junctions at tt: the RF pair sees Vbc 0.494 V and Vbe 0.798 V with EN low against -0.088 V and 0.798 V on
- junctions at tt: the VBRF follower sees Vbc 0.123 V and Vbe 0.842 V with EN low against -0.256 V and 0.842 V on
- junctions at slow_cold: the RF pair sees Vbc 0.601 V and Vbe 0.866 V with EN low against -0.023 V and 0.866 V on
- junctions at slow_cold: the VBRF follower sees Vbc 0.180 V and Vbe 0.901 V with EN low against -0.294 V and 0.901 V on
- junctions at fast_hot: the RF pair sees Vbc 0.321 V and Vbe 0.691 V with EN low against -0.187 V and 0.691 V on
- junctions at fast_hot: the VBRF follower sees Vbc 0.042 V and Vbe 0.752 V with EN low against -0.210 V and 0.752 V on
- mid-run power-down at tt sample 2: along change out of limits
- mid-run slow_cold 1: ngspice exited with status -15, see build/power-records/mid-run/slow_cold_sample_1/mid_run.log
- mid-run slow_cold 2: ngspice exited with status -15, see build/power-records/mid-run/slow_cold_sample_2/mid_run.log
- mid-run power-down at fast_hot sample 1: along resolution out of limits
- mid-run fast_hot 2: ngspice exited with status -15, see build/power-records/mid-run/fast_hot_sample_2/mid_run.log
