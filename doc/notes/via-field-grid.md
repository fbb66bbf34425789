# Via fields off the grid

The first DRC run of the 5-row RF array failed on about 10,000 Via3 cuts (via3_drw_Offgrid, V3.a) and on a few dozen TopVia1 cuts (TV1.a, TV1.b). The via fields under the spines and along the doubled tracks were centred on their wire, and half a wire width or a 0.41 um pitch left many centres between grid points, so the cuts came out 1 nm off their size. Every cut centre is now snapped to the 5 nm grid.

The TopVia1 cuts failed where the collector link met its strap. Both were filled, and the link's field ran across the strap's, which put cuts on top of each other. The link's field now starts at the edge of the strap.

Run: `signoff run signoff/core.toml`.

Doubling the quad's emitter spines on TopMetal1 met the enclosure rule as well: the first field of TopVia1 ran to within 0.04 um of each spine's ends, against the 0.42 um that TV1.d asks of TopMetal1, and DRC failed at the four spine ends. The field now keeps 0.42 um from every edge of the 1.64 um TopMetal1, which leaves one column of cuts.
