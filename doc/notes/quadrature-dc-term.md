# Quadrature error from the output DC term

The quadrature row is read from the quad's output DC term, the same reading the model uses. The DC of the quad's differential collector current is (a1/2) |i_RF| cos(phi), where phi is the angle between the RF current and the quad's effective switching, so it shows how far the RF current really sits from quadrature with the switching. Until this change the band bench read the phase of i_RF in the 0.5 ohm wires against V(LOP, LON) at the quad's base pins, and the design was centred on that phase.

## What the pin phase missed

On the design centred at the pins the two readings parted by 6 to 9 deg, always with the DC term lagging (signoff sim band on the extracted core, with the schematic bias, level shifter and buffer):

| Condition | Input | DC term | Pins |
|---|---|---|---|
| tt | 10.0 GHz | +6.9 deg | +0.1 deg |
| tt | 10.5 GHz | +9.9 deg | +2.7 deg |
| slow_cold | 10.5 GHz | +16.8 deg | +7.6 deg |
| fast_hot | 9.5 GHz | -2.0 deg | -7.6 deg |
| ss models, 125 C, 3.135 V | 10.5 GHz | +17.0 deg | +7.4 deg |
| ss models, -40 C, 3.465 V | 10.5 GHz | +16.5 deg | +7.4 deg |

Positive figures lag. The quad seemed to switch 1.7 to 2.5 ps after its base voltage.

## Where the delay comes from

We removed groups of the extracted core's capacitors from a copy of the tt netlist and reran 10 GHz. Almost all of the delay is node X's wiring capacitance on the quad's side of the bench's wire (XPQ and XNQ), which the pin reading cannot see because its current has already passed the wire. The RF collectors' side (XPR and XNR) lags both readings alike.

| Removed (both sides) | fF a side | DC term | Pins | Delay |
|---|---|---|---|---|
| nothing | | +6.88 | +0.09 | 6.79 |
| XPQ to VEE | 17.5 | +4.08 | -0.17 | 4.25 |
| XPQ to XNQ | 8.1 | +5.29 | +0.51 | 4.78 |
| XPQ to the LO and tank nets | 12.1 | +4.46 | -0.43 | 4.89 |
| every capacitor on XPQ | 46 | +0.11 | -0.41 | 0.52 |
| XPR to XNR | 25.4 | +2.59 | -5.12 | 7.71 |
| every capacitor on XPR | 90 | -4.60 | -12.33 | 7.73 |

With the LO switching, node X looks into the emitter resistance of the conducting quad device, about 20 ohm, so its capacitance forms a pole near the band, and every fF on either side moves the error by 0.1 to 0.17 deg at 10 GHz. That pole also moves with the corners, because the emitter resistance goes as V_T over the tail current. Scaling every node X capacitor by a factor K at the two ends showed it:

| K | slow_cold, 10.5 GHz | fast_hot, 9.5 GHz | Spread |
|---|---|---|---|
| 1 | +16.8 | -2.0 | 18.8 |
| 0.5 | +6.6 | -10.1 | 16.7 |
| 0 | -3.9 | -18.3 | 14.4 |

A shift of the RF current's phase alone would have left about 9.5 deg at both ends, so the node X capacitance had to come down as well.

## Halving the quad

With two units a device instead of four, the quad's own junction capacitance halves, but the error grew from 6.9 to 9.1 deg at tt and 10 GHz and 2f0 fell by 1.2 dB. The smaller quad raises the emitter resistance that node X looks into, and that lags the collector side by 4 deg more.

## The redraw and the re-centring

The core's node X routing was redrawn for capacitance (design note *Series resistance of the RF array's tracks*, last section). Node X's wiring fell from 220 to 121 fF in all, XPQ and XNQ from 38 to 15 fF a side and the XPR to XNR coupling from 25 to 8 fF. At L_E of 0.85 nH every corner moved by about 9 deg towards lead and the range narrowed to 16.4 deg, from -10.2 deg (fast_hot, 9.5 GHz) to +6.2 deg (slow_cold, 10.5 GHz). The ss models at 125 C now read less than slow_cold, because the part of the lag that grew with V_T went with the capacitance.

L_E then brings the range back to the middle and narrows it further. Each step below is a band run at the two ends on the redrawn core:

| L_E (nH) | Tank loads | fast_hot, 9.5 GHz | slow_cold, 10.5 GHz | ss models, 125 C, 3.135 V | 2f0 worst (dBm) |
|---|---|---|---|---|---|
| 0.85 | 2 um | -10.2 | +6.2 | +5.4 | +0.02 |
| 0.95 | 2 um | -8.5 | +6.8 | | |
| 1.0 | 2 um | -7.8 | +6.9 | | -1.66 |
| 1.05 | 2 um | -7.2 | +7.0 | | |
| 1.0 | 2.4 um | -8.0 | +7.1 | +7.9 | -0.54 |
| 1.05 | 2.4 um | -7.4 | +7.2 | +8.5 | -1.06 |

The rows with 2 um tank loads at 0.95 to 1.05 nH are single-frequency runs on the first version of the redraw, which read within 0.1 deg of the final one at tt. A larger L_E costs about 1 dB of 2f0 for each 0.1 nH on the redrawn core. Longer tank load resistors (2 by 2.4 um, about 340 ohm at tt, in place of 290 ohm) gave 1.1 dB back at fast_hot and moved the error by 0.3 deg at most, since the tank does not reach the quad's DC term. We chose 1.0 nH, where both ends sit at 8 deg, over 1.05 nH, which loses the -1 dBm stretch row at fast_hot.

| Condition | DC term, worst over the band | Pins, worst over the band |
|---|---|---|
| tt | 3.5 deg | 6.1 deg |
| slow_cold | 7.1 deg | 2.6 deg |
| fast_hot | 8.0 deg | 10.0 deg |
| ss models, -40 C, 3.465 V | 6.8 deg | 2.4 deg |
| ss models, 125 C, 3.135 V | 7.9 deg | 3.6 deg |
| ff models, -40 C, 3.465 V | 6.8 deg | 9.2 deg |

The pin phase now misses 10 deg at fast_hot, but it no longer measures the quadrature. In small signal with the LO off the RF stage reads -89.9 to -91.6 deg at 10 GHz and a pole Q of 0.26 to 0.29 (pole bench), and the kick settles in 0.47 to 0.50 ns.

Runs: copies of the band run folders with capacitors removed or scaled and L_E, the divider or the tank loads changed, one frequency each, under ngspice with the run folder's own .spiceinit; `signoff sim signoff/enkdoubler20.toml band top --corner tt,slow_cold,fast_hot` at 1.05 nH and `signoff sim ... band` at 1.0 nH on the redrawn core, both with 2.4 um tank loads; `signoff sim ... pole kick` at 1.0 nH. The table above lists the extracted core with the schematic bias, level shifter and buffer throughout.
