* bias: IREF mirrors, sink gate lines, RF base reference, trim DAC reference
.subckt bias IREF NBE VBRF IDAC VCC VEE

* reference diode on the pin, also the RF tail gate line; 10 um fingers at 10 uA like the tail sinks
xmref IREF IREF VEE VEE sg13_hv_nmos w=100u l=1u ng=10
* 100 uA copies for the PMOS mirror and the VBRF drop
xmcp pd IREF VEE VEE sg13_hv_nmos w=100u l=1u ng=10
xmca va IREF VEE VEE sg13_hv_nmos w=100u l=1u ng=10

* PMOS mirror, 2 um long for output resistance at the 23:1 DAC copy
xmpd pd pd VCC VCC sg13_hv_pmos w=100u l=2u ng=10
xmpe NBE pd VCC VCC sg13_hv_pmos w=100u l=2u ng=10
* 4.4 uA, four DAC units of 1.1 uA
xmpi IDAC pd VCC VCC sg13_hv_pmos w=4.4u l=2u ng=1

* sink gate line, about 0.75 V overdrive so the sinks stay narrow
xmne NBE NBE VEE VEE sg13_hv_nmos w=1.6u l=0.5u ng=1

* VBRF: 0.85 V of rppd drop below VCC (the copy runs 18% high at its 2.4 V drain), then one
* Vbe, so the RF Vce tracks the quad's 2 Vbe
xra VCC va VEE rppd w=1u l=27.5u
xqb cb va VBRF VEE npn13G2 Nx=4
* collector hangs 0.7 V below VCC to keep Vce under 1.6 V
xrb VCC cb VEE rppd w=2u l=4.6u
xmb VBRF NBE VEE VEE sg13_hv_nmos w=16u l=0.5u ng=2
xcb VBRF VEE cap_cmim w=20u l=20u
.ends bias
