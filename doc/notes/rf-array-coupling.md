# Row tracks of the RF array

The first RF array abutted the npn13G2 cells at their 7.11 um height and ran six Metal3 tracks over each row, 0.4 um wide and 0.3 um apart, with the P and N tracks of each terminal side by side. Extraction gave about 200 fF on each of EP, EN, XPR, XNR, BP and BN, and half of it was P to N coupling (EP to EN 114 fF, XPR to XNR 100 fF, BP to BN 100 fF). That coupling counts twice in the differential mode.

Spreading the rows to 9.8 um and the tracks to a 1.4 um pitch, with EP and EN two slots apart, brought each net to about 120 fF. The top bench on that core gave 2f0 of -8.2 dBm and a quadrature error of 18.8 deg at tt, against -1.5 dBm and about 6 deg on the schematic.

Every other row is now flipped, so that two facing rows share one collector channel (XP, XN) or one base channel (BP, BN), and those tracks are half as many. Each row keeps its own emitter tracks, 2.8 um apart. The collector and base stubs of facing rows are offset by 1 um, because in the ABBA pattern a P stub from one row passes an N stub from the other. This gives the figures below. Moving the emitter tracks to Metal5 or 0.6 um further out changed them by no more than 3 fF, and putting both emitter tracks on the base side of each row (the N one on Metal4, to cross the P one) raised them by 4 fF, so most of what couples the emitter to its collector lies in the unit itself.

| Net | Extracted wiring capacitance |
|---|---|
| EP, EN | 105 fF, 104 fF |
| XPR, XNR | 95 fF, 95 fF |
| BP, BN | 101 fF, 101 fF |

About 42 fF of each emitter's total is to VEE. About 25 fF couples it to the collector of the same side, through the collector stubs that cross its track and the unit's own emitter and collector metal.

Run: `signoff extract` on the core, capacitances summed by net from build/extracted/core.spice, and `signoff sim signoff/enkdoubler20.toml top --corner tt`.
