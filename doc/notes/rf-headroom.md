# RF current excursion

The plan asks for the peak RF collector current of each side to stay under 0.8 of its bias, so that the pair never nears cutoff. The drawn-unit schematic does not meet that aim. With L_E at 0.7 nH and the divider's series caps at 10.5 um, the smallest RF collector current at 0 dBm is 0.08 mA of 2.02 mA at slow_cold, 0.17 mA of 2.21 mA at tt and 0.33 mA of 2.41 mA at fast_hot, which are excursions of 0.96, 0.92 and 0.86 of the bias.

Less drive brings the excursion down but costs 2f0 power one for one. With the series caps at 7 um the smallest current rose to 0.24 mA at slow_cold (0.88 of the bias), while fast_hot fell to -6.6 dBm, under the -4 dBm limit. No row of the specification bounds the excursion, and the f3 and f0 rows keep more than 25 dB of margin with it, so we keep the drive that meets the power row.

Runs: top bench at tt, slow_cold and fast_hot, schematic with the floorplan's wire loads (`signoff sim signoff/enkdoubler20.toml top band --corner tt,slow_cold,fast_hot`), and the same deck with 7 um series caps at slow_cold and fast_hot.
