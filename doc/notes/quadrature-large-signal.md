# Quadrature in large signal

L_E was first set from the resonance w0^2 L_E Cbe = 1 + gm (R_LE + re), which gave 2.2 to 3.3 nH for 60 emitters a side. An AC run put i_RF in quadrature with v(LOP,LON) within 0.1 deg at 10 GHz. The 0 dBm transient did not: the error at the quad was 8 to 10 deg, and it barely moved with L_E (81.0 deg at 3.3 nH, 82.5 deg at 2.0 nH). At 0.125 V a side on the bases the RF pair is far from small signal, and the first cut also drove each side to 95% of its bias current.

The fix was to reduce the drive divider (C_RF 0.25 pF against 0.29 pF to VEE, 45% of the input swing) and take L_E down to 1.5 nH, chosen from the large-signal error itself. The band bench then gives 0.8 to 4.2 deg over 9.5 to 10.5 GHz at typical. In small signal the pole pair now passes -90 deg at 8.0 GHz, so the pole bench's f90 reads low. The row that holds the specification is the large-signal one.

Runs: scratch transients at 10 GHz with L_E of 1.0, 1.2, 1.5, 2.0, 2.4, 2.8 and 3.3 nH, typical corner, schematic.
