# Emitter node capacitance against a larger L_E

The 30-unit RF pair was first tried at L_E = 1.45 nH, the value a scratch study had found on its own redrawn array. On the schematic it gave +0.8 dBm of 2f0 at tt. On the extracted core it gave -4.5 dBm at 10 GHz, fell by 2.3 dB across the band, and every corner lagged.

The emitter nets carry about 105 fF of wiring each (EP, EN), plus 23 fF from one to the other, and that capacitance sits across L_E. With 1.45 nH the two resonate near 13 GHz, so at 10 GHz the emitter presents an inductance about 2.5 times L_E, and more at 10.5 GHz than at 9.5 GHz. The RF current then falls both in level and across the band. With 0.58 nH, as before, the same capacitance resonated near 20 GHz and raised the effective inductance by only a third.

L_E was brought down to 0.85 nH, where the emitter resonance sits near 17 GHz, and the base swing was raised with a 15/8 um drive divider in place of 13.5/10 um to pay back the rest. The tank's halves went from 0.64 to 0.58 nH, which left every corner 1.2 to 1.3 dB lower at 10.5 GHz than at 9.5 GHz. At the ss_hot crossing (ss, 3.135 V, 125 C, wcs passives) that fall reached 2.2 dB, over the 2 dB flatness row. With 0.54 nH it read 1.84 dB and with 0.50 nH 1.28 dB, while the three corners came to 0.29 to 0.38 dB, so the tank's halves are 0.50 nH. Its resonance now sits above the band, and its rise there offsets the RF current's fall. On the extracted core 2f0 is +0.6 dBm at worst, and the quadrature error moved by 0.3 deg at most.

Runs: band bench at tt, slow_cold and fast_hot on copies of the project with L_E at 1.45, 1.2, 1.0, 0.95, 0.85 and 0.75 nH, the divider at 13.5/10 and 15/8 um and the tank at 0.64 and 0.58 nH (`signoff sim signoff/enkdoubler20.toml band --corner tt,slow_cold,fast_hot`), extracted core; `make crossings` with the 0.58 nH tank; the band bench at ss_hot, tt, slow_cold and fast_hot with the tank at 0.54 and 0.50 nH, on a copy of the crossings configuration.
