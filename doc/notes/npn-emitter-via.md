# npn13G2 emitter needs a via on its own plate

Magic extracts the kit's npn13G2 with its emitter on a net of its own, and signoff joins it back to the wiring. In the first core layout with spread row tracks, each emitter left its Metal2 plate through a Metal2 stub to a Via2 1.4 um away. LVS then found 136 npn13g2 in the layout against 6 merged groups in the schematic, every emitter on an unnamed net of its own. With the Via2 back on the plate over the emitter, and a Metal3 stub from there to the track, every emitter joined its net and LVS matched.

We keep one Via2 centred on every emitter plate for that reason.

Run: `signoff extract` on a scratch configuration of the core without the DAC.
