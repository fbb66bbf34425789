# Via fields off the grid

The first DRC run of the 5-row RF array failed on about 10,000 Via3 cuts (via3_drw_Offgrid, V3.a) and on a few dozen TopVia1 cuts (TV1.a, TV1.b). The via fields under the spines and along the doubled tracks were centred on their wire, and half a wire width or a 0.41 um pitch left many centres between grid points, so the cuts came out 1 nm off their size. Every cut centre is now snapped to the 5 nm grid.

The TopVia1 cuts failed where the collector link met its strap. Both were filled, and the link's field ran across the strap's, which put cuts on top of each other. The link's field now starts at the edge of the strap.

Run: `signoff run signoff/core.toml`.
