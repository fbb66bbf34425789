# VBRF resistors off their intended values

The VBRF generator was meant to drop 0.95 V in R_A and hang the follower's collector 0.4 V below VCC. The operating point shows 0.85 V and 0.7 V. R_A was drawn at 7.2 kohm, not the 9.5 kohm worked out for it, and its 100 uA copy runs 18% high because that copy's drain sits at 2.4 V against the diode's 0.74 V. The collector resistor was drawn 4.6 um long, which is 630 ohm, not 400 ohm.

Nothing misses a row because of it. The RF emitter sits 0.55 V above ground at slow_cold, so the tail sinks keep their headroom, and the follower's Vce stays under 1.1 V. The comments now give the simulated values, and the mirror copy's error is carried on the pending list with the cascodes the specification asks for.

Run: dcop bench and a scratch operating point of the same deck, typical corner, schematic.

The copy is now a cascoded mirror, so it carries 100 uA at its drain, and R_A was redrawn at 32.5 um (8.5 kohm) to keep the same drop. VBRF reads 1.620 V at tt, against 1.622 V before (dcop bench, schematic bias with the extracted core).
