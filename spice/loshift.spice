* LO level shifter: emitter followers into the quad bases through the trim resistors
.subckt loshift INP INN LOP LON NBE NBEC VCC VEE

* coupling, 2 pF is 8 ohm at f0
xclp INP BP cap_cmim w=36.5u l=36.5u
xcln INN BN cap_cmim w=36.5u l=36.5u

* base bias, 1 kohm keeps the drop near 3 mV
xrbp VCC BP VEE rppd w=1u l=3.6u
xrbn VCC BN VEE rppd w=1u l=3.6u

* followers, 2 mA in sixteen drawn Nx=1 units a side. Each unit draws its own 10% area
* mismatch, so the pair's offset, which the trim must reach, falls as 1/sqrt(units)
xqp01 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp02 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp03 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp04 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp05 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp06 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp07 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp08 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp09 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp10 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp11 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp12 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp13 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp14 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp15 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp16 VCC BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn01 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn02 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn03 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn04 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn05 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn06 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn07 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn08 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn09 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn10 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn11 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn12 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn13 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn14 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn15 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn16 VCC BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u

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

* wire loads, follower emitters to R_LS and C_LS, 20 um
cwep EP VEE 2f
cwen EN VEE 2f
.ends loshift
