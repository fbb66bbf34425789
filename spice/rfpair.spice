* RF transconductor: slow npn13G2 pair whose Cbe resonates with the emitter inductors at f0
.subckt rfpair INP INN BP BN XP XN EP EN TP TN VBRF NBT NBC VEE

* drive divider, flat in phase; near resonance i_RF goes as v_b / (w L_E), so the larger
* L_E of the 30-unit pair is paid back in base swing
xcsp INP BP cap_cmim w=15u l=15u
xcsn INN BN cap_cmim w=15u l=15u
xcgp BP VEE cap_cmim w=8u l=8u
xcgn BN VEE cap_cmim w=8u l=8u

* base bias from VBRF, 2 kohm is 5 mV at 2.5 uA base current
xrbp VBRF BP VEE rppd w=1u l=7.5u
xrbn VBRF BN VEE rppd w=1u l=7.5u

* 30 emitters a side at 73 uA each. Half the units of a 37 uA design halve the collector
* capacitance on node X and the pair's own corner drift, and L_E grows to keep the pole
* pair near f0. The kit's drawn npn13G2 is one 0.07 by 0.9 um emitter, and each instance
* draws its own area mismatch
* side P
xqp01 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp02 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp03 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp04 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp05 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp06 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp07 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp08 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp09 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp10 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp11 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp12 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp13 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp14 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp15 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp16 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp17 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp18 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp19 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp20 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp21 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp22 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp23 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp24 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp25 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp26 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp27 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp28 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp29 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp30 XP BP EP VEE npn13G2 Nx=1 le=0.9u we=0.07u
* side N
xqn01 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn02 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn03 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn04 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn05 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn06 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn07 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn08 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn09 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn10 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn11 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn12 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn13 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn14 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn15 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn16 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn17 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn18 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn19 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn20 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn21 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn22 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn23 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn24 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn25 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn26 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn27 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn28 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn29 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn30 XN BN EN VEE npn13G2 Nx=1 le=0.9u we=0.07u

* tail sinks, one a side so the RF offset never reaches the quad. 2200 um2 at 1 uA a square
* (Vdsat 0.14 V cold) under a 0.5 um cascode, so the pair holds 2.2 mA from the 0.55 V that
* the tail node keeps at slow_cold. The extracted netlist simulates every finger as its own
* device, so the fingers are long. The sinks' 100 um fingers match the reference's in the
* bias block, because the kit's hv NMOS carries less current a um in wider fingers
xmtp TSP NBT VEE VEE sg13_hv_nmos w=2200u l=1u ng=22
xmtn TSN NBT VEE VEE sg13_hv_nmos w=2200u l=1u ng=22
xmcp TP NBC TSP VEE sg13_hv_nmos w=1100u l=0.5u ng=10
xmcn TN NBC TSN VEE sg13_hv_nmos w=1100u l=0.5u ng=10

* C_T joins the tails at RF only; 3 pF damps the 2 L_E loop near 0.75. Two halves in
* antiparallel, because a bottom plate's substrate capacitance on one tail alone turns the
* pair's 2f0 common-mode current into a differential one, which the quad mixes to f0 and 3f0
xctp TP TN cap_cmim w=31.6u l=31.6u
xctn TN TP cap_cmim w=31.6u l=31.6u
.ends rfpair
