# Row tracks of the RF array coupled P to N

The first RF array abutted the npn13G2 cells at their 7.11 um height and ran six Metal3 tracks over each row, 0.4 um wide and 0.3 um apart, with the P and N tracks of each terminal side by side. Extraction gave about 200 fF on each of EP, EN, XPR, XNR, BP and BN, and half of it was P to N coupling (EP to EN 114 fF, XPR to XNR 100 fF, BP to BN 100 fF). That coupling counts twice in the differential mode.

The rows now sit 9.8 um apart and the tracks are 0.3 um wide on a 1.4 um pitch, ordered XP, XN, EP, EN, BP, BN from the top, so EP and EN have two slots between them. Each net came down to about 120 fF, of which about 40 fF is to VEE and about 25 fF to each neighbouring track.

Run: `signoff extract` on the core, capacitances summed by net from build/extracted/core.spice.
