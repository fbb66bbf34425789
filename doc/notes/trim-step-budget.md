# Trim step spread and the DAC reference copy

The trim step is one DAC unit moved from LOP to LON, so it goes as the unit current times R_LS. The unit is a 1/4 copy of I(IDAC), which the bias block makes from IREF through the 100 uA NMOS copy (xmref to xmcp), the PMOS mirror (xmpd) and the 4.4 uA PMOS copy (xmpi). Every device on that path scales all 31 units at once, so its mismatch moves every step of a die by the same fraction. The spread of the largest step is what the 0.4 mV row sees, and the reach must stay over 5 mV.

## Budget

We took each device's share from the change of I(IDAC) for 1 mV on its gate (bias block alone, tt), times the kit's threshold mismatch of 7 mV/sqrt(W L in um2). R_LS counts as the sum of its two halves, each 2 by 0.82 um with 1.5% sheet mismatch over sqrt(area).

| Source | Sensitivity (%/mV) | Sigma of Vth (mV) | Step sigma (%) |
|---|---|---|---|
| xmpi, one 4.4 by 2 um device (before) | 0.50 | 2.36 | 1.18 |
| xmpi, 16 devices of 4.34 by 2 um (now) | 0.50 | 2.38 each | 0.30 |
| xmref and xmcp, 100 by 1 um each | 1.13 | 0.70 each | 1.12 |
| xmpd, 100 by 2 um | 0.50 | 0.49 | 0.25 |
| R_LS, both halves | | | 0.83 |
| units and reference diodes | | | under 0.2 |
| total before | | | 1.85 |
| total now | | | 1.46 |

The copy is now four strings of four 2 um devices in series. Each string is as long as an 8 um device, but every segment keeps the 2 um length of the mirror's master, so the copy tracks it over process and temperature. One 17.6 by 8 um device gave 7.9% less current at tt and moved the ratio by 2.5% between slow_cold and fast_hot. The stack carries 1.3% more than one 2 um device of the same W/L, so each segment is 4.34 um wide. I(IDAC) then moves by -0.05% (tt), -0.3% (slow_cold) and +0.4% (fast_hot) from the single copy, and the copy's drain keeps its headroom at slow_cold (4.1288 uA at 2.1 V and 4.1287 uA at 2.3 V on IDAC).

The NMOS pair is now the largest share. It also feeds the follower and buffer sinks, so it was left as it is here. A larger pair is the next lever on the step's spread.

## Results

dac bench, 10 samples at each corner, extracted core, with the copy changed.

| Corner | trim_step_max_mv, worst | mean + 3 sigma | trim_range_mv, worst | mean - 3 sigma |
|---|---|---|---|---|
| tt | 0.3716 | 0.3754 | 5.417 | 5.265 |
| slow_cold | 0.3660 | 0.3698 | 5.296 | 5.138 |
| fast_hot | 0.3788 | 0.3829 | 5.570 | 5.440 |

The step's 3 sigma stays under 0.39 mV and the reach over 5 mV at every corner. The measured sigma of the largest step is 1.1 to 1.3% of its mean, below the budget, because the largest of 31 steps varies less than one step. Ten samples cannot resolve the change between 1.85 and 1.46%. Before the change, samples 2 to 6 at fast_hot read a mean of 0.3659 mV with a sigma of 0.0036 mV. Adding 15 devices to the bias block shifts the mismatch draws of the devices after them, so the samples do not compare one to one (samples 2 to 6 moved by -1.0% to +3.6%).

Runs: `signoff sim signoff/enkdoubler20.toml dac --corner tt,slow_cold,fast_hot --samples 10 -j 3`, and the bias block alone in ngspice at tt, slow_cold and fast_hot with IDAC held at 2.2 V and 1 mV steps on each gate.
