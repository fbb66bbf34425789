# Emitter node capacitance against a larger L_E

The 30-unit RF pair was first tried at L_E = 1.45 nH, the value a scratch study had found on its own redrawn array. On the schematic it gave +0.8 dBm of 2f0 at tt. On the extracted core it gave -4.5 dBm at 10 GHz, fell by 2.3 dB across the band, and every corner lagged.

The emitter nets carry about 105 fF of wiring each (EP, EN), plus 23 fF from one to the other, and that capacitance sits across L_E. With 1.45 nH the two resonate near 13 GHz, so at 10 GHz the emitter presents an inductance about 2.5 times L_E, and more at 10.5 GHz than at 9.5 GHz. The RF current then falls both in level and across the band. With 0.58 nH, as before, the same capacitance resonated near 20 GHz and raised the effective inductance by only a third.

L_E was brought down to 0.85 nH, where the emitter resonance sits near 17 GHz, and the base swing was raised with a 15/8 um drive divider in place of 13.5/10 um to pay back the rest. The tank's halves went from 0.64 to 0.58 nH to centre it again on the added buffer and bus capacitance. On the extracted core 2f0 is now +0.2 dBm at worst and the band's flatness 1.3 dB.

Runs: band bench at tt, slow_cold and fast_hot on copies of the project with L_E at 1.45, 1.2, 1.0, 0.95, 0.85 and 0.75 nH, the divider at 13.5/10 and 15/8 um and the tank at 0.64 and 0.58 nH (`signoff sim signoff/enkdoubler20.toml band --corner tt,slow_cold,fast_hot`), extracted core.
