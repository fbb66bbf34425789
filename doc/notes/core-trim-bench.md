# Core trim bench: ngspice crash and a stalled cold operating point

The core trim bench first read each code's operating point and then destroyed its plot, as the DAC block bench does. With the core's npn13G2 in the circuit, ngspice crashed with a segmentation fault at the first `destroy`, after printing that the temperature limiting function had received NaN. The bench now keeps the op plots and carries each result back to the const plot through a shell variable.

On the extracted core at slow_cold the first operating point then stalled in dynamic gmin stepping (over 5 minutes), while the schematic converged in seconds. Extraction leaves the body of each base resistor (rppd) as a node of its own, held only by about 1.3 fF and a 1e15 ohm resistor to ground. With `.option rshunt=1e12` in the deck the run takes 43 s at slow_cold and 30 s at tt, and the reach is unchanged at tt (4.248 mV). The top-level operating point (dcop bench) converges at slow_cold on the extracted core without it.

Run: `signoff sim signoff/core.toml core_trim --corner slow_cold`, schematic and extracted, and ngspice on the run deck with and without the option.
