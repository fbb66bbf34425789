# First DRC run of the core

The first DRC run of the core found three rules broken, all in the wiring. Metal5 ended flush with the Via4 pair that joins the base strap to its spine (M5.c1, the endcap over a via at a Metal5 corner), so the strap now runs 0.6 um past the spine. The XPR and XNR labels sat at the very end of their Metal4 links and the INP and INN labels at the end of their TopMetal1 straps, so the 0.2 um pin boxes stuck out of the metal (Pin.f_M4, Pin.g). Every label now sits at least 0.5 um inside its wire.

The abutted npn13G2 cells, the flipped rows, the tail fingers with our gate, drain and source bars, and the kit's MIM and rppd PCells passed as placed.

Run: `signoff run` with `--only drc,lvs` on a scratch configuration of the core.
