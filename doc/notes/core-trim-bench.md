# Core trim bench: ngspice crash and slow cold operating points

The core trim bench first read each code's operating point and then destroyed its plot, as the DAC block bench does. With the core's npn13G2 in the circuit, ngspice crashed with a segmentation fault at the first `destroy`, after printing that the temperature limiting function had received NaN. The bench now keeps the op plots and carries each result back to the const plot through a shell variable.

A dc sweep over all 32 codes, made from one code voltage through behavioural bit sources, needed dynamic gmin stepping at every point at slow_cold and ran for over 7 minutes, so the bench takes only the four operating points that the reach needs (codes 0, 15, 16 and 31).

Run: `signoff sim signoff/core.toml core_trim --corner tt` and `--corner slow_cold`, schematic and extracted.
