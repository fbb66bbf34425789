# Tank common mode at 2f0

The first tank had two separate 0.9 nH inductors from TKP and TKN to the centre tap. The top bench at typical showed TKN swinging 0.44 V and TKP only 0.16 V, although the differential output was clean. The quad emitters X follow the rectified LO, so node X carries a strong 2f0 common mode. Its capacitance (RF collectors and wiring, about 110 fF a side) draws about 1 mA of 2f0 current through the quad into the tank, and the separate inductors gave that common mode the same impedance as the differential signal. The extra swing pushed the quad and buffer Vce up and unbalanced the buffer.

The fix is a centre-tapped spiral with coupling k = 0.5, modelled as two coupled halves of 0.6 nH (`inductor_ct`). A differential current sees 0.9 nH a side, and the common mode only 0.3 nH. With the dots first placed wrong, the coupled model gave the inverse (p2f0 fell to -13.6 dBm), which the same bench showed at once.

Run: top bench, typical corner, schematic. Before: TKN 2.06 to 2.94 V. After: TKP 2.30 to 2.76 V, TKN 2.17 to 2.82 V.
