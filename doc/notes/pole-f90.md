# Small-signal quadrature frequency

The plan puts the -90 deg crossing of i_RF against the RF base drive within 10 +- 0.5 GHz in small signal. The pole bench, with the LO off and the quad balanced, reads f90 = 8.9 GHz at tt, 8.5 GHz at slow_cold and 9.4 GHz at fast_hot with L_E at 0.7 nH, and the phase at 10 GHz is -95.3, -97.3 and -93.4 deg.

The small-signal crossing is not the figure that sets the quadrature at the quad. With the LO switching, the quad's emitters present about 20 ohm a side at f0, where the balanced quad of the pole bench presents a few ohms, so node X adds far more lag in operation. The large-signal error at the quad is what the quadrature row holds, and L_E is chosen on it. Pushing the small-signal f90 to 10 GHz needs L_E near 0.55 nH, which leaves fast_hot leading by more than 10 deg in large signal.

Runs: pole bench at the three corners, schematic with the floorplan's wire loads (`signoff sim signoff/enkdoubler20.toml pole --corner tt,slow_cold,fast_hot`), and scratch top runs with L_E from 0.6 to 1.2 nH.
