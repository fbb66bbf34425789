# Substrate ties out of reach of long channels

The kit's latch-up rule LU.b puts each part of N+Activ in PWell within 20 um of a substrate tie. The core's drawn MOS devices broke it, with parts up to 59 um from a tie: the middle of every trim DAC unit's 50 um channel, whose only ties were the rails at the two ends of the unit array's rows, and the upper 80 um of the tail sinks' 100 um fingers and of the cascodes' 110 um fingers, whose ties ran along the sinks' foot and over the cascodes' tops. The kit's KLayout deck, which signoff runs, passes a whole N+Activ polygon once any part of it is near a tie, so DRC was clean.

The unit array's rows were 1 um apart, too narrow for a tie: its pSD keeps 0.4 um from a thick-oxide gate. Four gaps are now 3 um, point-symmetric about the array's centre like the units, each with a tie row from rail to rail on Metal1; every unit's channel lies within 15 um of a tie. The MOS row has tie columns up the 4 um gaps beside each cascode pair and between the middle sink halves, mirrored about the axis, kit ptap1 cells 10 um apart on a Metal1 line that joins the sinks' VEE bar; its worst part is 17.7 um from a tie. The cell grew from 216 to 224 um wide.

`make layout` now reads LU.b part by part on the drawn core (`layout/latchup.py`) and fails the build above 20 um.

Run: `python3 layout/latchup.py build/gds/core.gds core` on the core before and after, and `signoff run signoff/core.toml --only drc,lvs`, both passing after.
