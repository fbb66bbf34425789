# Kick bench ran with the input on

The first kick run showed the LO at 0.37 V and 20 GHz at the output, which looked like a self-oscillation. The bench set `ain=0` before including the shared source file, which set `ain=0.4472` again, and in ngspice the last `.param` wins. The source file now sets no parameter, so each bench's own values hold. The input then read 0 V and the kick settled in 0.46 ns.

Run: kick bench, typical corner, schematic.
