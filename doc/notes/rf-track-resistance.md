# Series resistance of the RF array's tracks

With 0.2 um Metal3 tracks, single cuts and 1 um Metal4 spines, the landed array of 10 rows put about 5 ohm in series with each side's emitters and almost 10 ohm on each collector, against 1/gm of about 12 ohm a side and R_LE of about 0.9 ohm. Most of it was in the long thin tracks, fed from one end, and in the spines that carried the whole side's current. The array for 30 units a side is drawn to keep that under 1 ohm without adding capacitance.

The array is now 5 rows of 12 units at a row pitch of 11 um. Every emitter, base and collector track is 1.2 um wide on Metal3 and again on Metal4, stitched every 1.64 um, and keeps 1.4 um from its neighbours. In each channel the P track runs beside EP and the N track beside EN, so the only P to N neighbours are the two tracks in the middle of the channel. Each emitter has four Via2 cuts and each collector and base stub six Via1 and six Via2 cuts, because one kit cut is 9 ohm. The collector tracks are fed from a 3 um Metal5 and TopMetal1 strap over the middle of the array (6.7 um left of the axis for XPR, right for XNR), which gives about a sixth of the track resistance of a feed from the row end, and the strap runs on to the link towards the quad. The emitter and base tracks end on 3 um Metal5 spines. EP and EN are labelled on their spine at the middle row, and the drive cap meets the base spine at the middle base channel, so each spine carries the rows on either side of its feed.

## Estimated resistance

The figures below come from the drawn widths and lengths, the kit's sheet resistances (Metal1 110, Metal2 to Metal5 88, TopMetal1 18 mohm a square) and 9 ohm a cut for Via1 to Via4 and 2.2 ohm for TopVia1. Every unit carries the same current, and each figure is the series resistance that dissipates the same power as the drawn network, from the port (the drive cap's plate for BP and BN) to the units.

| Net | Landed core | This core | Largest part now |
|---|---|---|---|
| EP, EN | 5.3 ohm | 0.57 ohm | tracks, 0.28 ohm |
| XPR, XNR | 9.6 ohm | 0.58 ohm | vias under the strap, 0.15 ohm |
| BP, BN | 6.5 ohm | 1.06 ohm | tracks, 0.55 ohm |
| XPQ, XNQ | 7.7 ohm | 1.7 ohm | tracks, 0.9 ohm |

The quad's side of node X had 0.2 um emitter tracks, a single cut on every unit and a 1 um Metal4 spine, about 5 ohm in the tracks and cuts and almost 3 ohm in the spine. Its emitter tracks are now 0.8 um wide with 2 x 2 cuts on every unit and four cuts onto the spine, and the spine is doubled on Metal5 and a 1.64 um TopMetal1. The tracks widen towards the middle of the row, so their outer edges stay where the 0.2 um tracks had them. Each emitter track also runs on across the far collector spine, as the LO tracks do. Without that, the wider XPQ tracks crossed only TKP's spine on their way out (and XNQ only TKN's), 0.9 fF of one-sided coupling that cost 13 dB of f0 and 3f0 suppression at code 16. Crossing both spines brings TKP and TKN to within 0.1 fF of each other on both nets.

## Capacitance

Extracted wiring capacitance, summed by net from `build/extracted/core.spice`:

| Net | Landed core | This core |
|---|---|---|
| EP, EN | 105, 104 fF | 105, 103 fF |
| XPR, XNR | 95, 94 fF | 90, 88 fF |
| BP, BN | 100, 101 fF | 91, 91 fF |
| XPQ, XNQ | 22, 21 fF | 31, 31 fF |
| TP, TN | 195, 193 fF | 195, 193 fF |

Half the units would have brought each RF net to about 82 fF with 0.4 um tracks, so the wide tracks cost 10 to 20 fF a net. A first draw with 1.6 um tracks and 0.9 um gaps gave EP 132 fF, 41 fF of it to EN, and the 1.4 um gaps brought EP to EN down to 23 fF. XPR to XNR stays at 25 fF, mostly from the units and their stubs. The collector straps cross the N side's tracks, which adds about 4 fF from EP to XNR and from EN to XPR.

## Resistance extraction

Extraction with `parasitics = "rc"` runs on the core in about 34 s, but it returns no resistor on EP, EN, XPR, XNR, XPQ or XNQ, because every npn13G2 terminal is tied straight to its port node. BP and BN get only the branches to the divider (0.06 ohm to the drive cap, 0.8 ohm to the ground cap and 42 ohm to R_B), with the units' bases on the port node. The figures above are therefore estimates from the layout, not extracted ones. That run also showed 3.9 ohm in series with the ground cap from a single TopVia1 and a 1 um strap, so that strap is now 2.5 um wide with a row of five TopVia1.

Run: `signoff extract signoff/core.toml core`, and once `signoff extract` on a scratch copy of that configuration with `parasitics = "rc"`.

## Node X redrawn for less capacitance

Node X's wiring capacitance turned out to set most of the quadrature error read from the output DC term (design note *Quadrature error from the output DC term*), so its routing was redrawn for capacitance first. Each RF collector track is now one 0.6 um Metal5 line, 2.6 um from its P or N neighbour and off to the side of the emitter tracks, with 0.3 um stubs and 1 x 2 cuts. Each strap is one 1.64 um TopMetal1 line that runs straight up into the quad's emitter spine, where the two meet end to end. The quad's emitter tracks are fed from the middle and reach only their own units, and the quad sits 8 um nearer the RF array. The channels that swap their P and N tracks were chosen so that node X couples equally to TKP and TKN.

| Net | Before (fF) | Now (fF) |
|---|---|---|
| XPR, XNR | 90, 88 | 51, 51 |
| XPQ, XNQ | 38, 38 | 15, 15 |
| XPR to XNR | 25 | 8 |
| XPQ to XNQ | 8 | 2 |

The resistance went the other way, by the same sheet and cut values as above: about 1.0 ohm in the RF side's tracks and strap, 0.66 ohm more in the 30 stubs in parallel, and about 1.2 ohm on the quad's side, most of it in the Via3 and Via4 cuts where each row meets its spine. These are estimates from the drawing, which `make rc-record` places in series with the pins (doc/rc-record.md).

Runs: `signoff extract signoff/core.toml core` on each version, `signoff run signoff/core.toml` (SIGNOFF PASS), and Magic on cut-up copies of the flattened GDS for the split of the remaining capacitance.
