* LO level shifter: emitter followers into the quad bases through the trim resistors
.subckt loshift INP INN LOP LON NBE NBEC VCC VEE

* coupling, 2 pF is 8 ohm at f0
xclp INP BP cap_cmim w=36.5u l=36.5u
xcln INN BN cap_cmim w=36.5u l=36.5u

* base bias, 1 kohm keeps the drop near 3 mV
xrbp VCC BP VEE rppd w=1u l=3.6u
xrbn VCC BN VEE rppd w=1u l=3.6u

* followers, 2 mA in eight Nx=1 instances a side: each instance draws its own 10% area
* mismatch, and the LO offset must sit well inside the +-5.5 mV trim reach
xqp1 VCC BP EP VEE npn13G2 Nx=1
xqp2 VCC BP EP VEE npn13G2 Nx=1
xqp3 VCC BP EP VEE npn13G2 Nx=1
xqp4 VCC BP EP VEE npn13G2 Nx=1
xqp5 VCC BP EP VEE npn13G2 Nx=1
xqp6 VCC BP EP VEE npn13G2 Nx=1
xqp7 VCC BP EP VEE npn13G2 Nx=1
xqp8 VCC BP EP VEE npn13G2 Nx=1
xqn1 VCC BN EN VEE npn13G2 Nx=1
xqn2 VCC BN EN VEE npn13G2 Nx=1
xqn3 VCC BN EN VEE npn13G2 Nx=1
xqn4 VCC BN EN VEE npn13G2 Nx=1
xqn5 VCC BN EN VEE npn13G2 Nx=1
xqn6 VCC BN EN VEE npn13G2 Nx=1
xqn7 VCC BN EN VEE npn13G2 Nx=1
xqn8 VCC BN EN VEE npn13G2 Nx=1

* 2 mA cascoded sinks
xmsp SP NBE VEE VEE sg13_hv_nmos w=100u l=0.5u ng=10
xmsn SN NBE VEE VEE sg13_hv_nmos w=100u l=0.5u ng=10
xmcp EP NBEC SP VEE sg13_hv_nmos w=32u l=0.5u ng=4
xmcn EN NBEC SN VEE sg13_hv_nmos w=32u l=0.5u ng=4

* R_LS carries the trim current; C_LS bypasses it at f0, over six times the quad base load
xrlp EP LOP VEE rppd w=2u l=0.82u
xrln EN LON VEE rppd w=2u l=0.82u
xclsp EP LOP cap_cmim w=16u l=16u
xclsn EN LON cap_cmim w=16u l=16u
.ends loshift
