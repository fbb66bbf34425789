* copy of the tank's load resistor (rppd 2 by 2.4 um) at 10 mV, which gives its resistance at the
* run's corner for the DC term of the quad's output current
xrtankcopy rtankcopy 0 0 rppd w=2u l=2.4u
vrtankcopy rtankcopy 0 dc 10m
