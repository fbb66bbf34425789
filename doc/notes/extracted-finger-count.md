# Extracted tail fingers and simulation time

The first extracted top bench took 5 minutes for 5 ns at tt, against 70 s on the schematic. Extraction returns every MOS finger as its own device, and the tail sinks and cascodes alone were 660 fingers of 10 um. With the fingers of a copy of the netlist merged into one device each, 1 ns of the same run went from 75 s to 20 s. The tail sinks and cascodes are now drawn with 50 um fingers (ng=44 and ng=22 a side, the same width and length as before), which leaves 227 MOS devices in the extracted core, and the top and band benches step at 1 ps, which moved 2f0 by 0.04 dB and the quadrature error by 0.13 deg against 0.5 ps on the extracted core.

The extracted top bench now takes 46 s of CPU at tt (ngspice alone on the run deck of a single `signoff sim ... top --corner tt -j 1`, timed with `/usr/bin/time`).

Runs: ngspice on copies of the extracted run deck with merged fingers and without the dummy units; the top bench at tt at 0.5 and 1 ps steps, extracted core.
