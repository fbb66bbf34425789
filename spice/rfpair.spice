* RF transconductor: slow npn13G2 pair whose Cbe resonates with the emitter inductors at f0
.subckt rfpair INP INN XP XN EP EN TP TN VBRF NBT VEE

* drive divider, about 55% of the input swing at the bases, flat in phase
xcsp INP BP cap_cmim w=12u l=12u
xcsn INN BN cap_cmim w=12u l=12u
xcgp BP VEE cap_cmim w=14u l=14u
xcgn BN VEE cap_cmim w=14u l=14u

* base bias from VBRF, 2 kohm is 5 mV at 2.5 uA base current
xrbp VBRF BP VEE rppd w=1u l=7.5u
xrbn VBRF BN VEE rppd w=1u l=7.5u

* 60 emitters a side at 37 uA each, Cbe 3.0 fF and fT 44 GHz an emitter (sizing tables):
* w0 Cbe is about 1.4 gm/Q_L, so the pole pair resonates with L_E
* six instances a side so mismatch averages
xqp1 XP BP EP VEE npn13G2 Nx=10
xqp2 XP BP EP VEE npn13G2 Nx=10
xqp3 XP BP EP VEE npn13G2 Nx=10
xqp4 XP BP EP VEE npn13G2 Nx=10
xqp5 XP BP EP VEE npn13G2 Nx=10
xqp6 XP BP EP VEE npn13G2 Nx=10
xqn1 XN BN EN VEE npn13G2 Nx=10
xqn2 XN BN EN VEE npn13G2 Nx=10
xqn3 XN BN EN VEE npn13G2 Nx=10
xqn4 XN BN EN VEE npn13G2 Nx=10
xqn5 XN BN EN VEE npn13G2 Nx=10
xqn6 XN BN EN VEE npn13G2 Nx=10

* tail sinks, one a side so the RF offset never reaches the quad; 2200 um2 at 0.14 V overdrive
* (Vdsat 0.16 V), so each holds 2.2 mA from 0.45 V
xmtp TP NBT VEE VEE sg13_hv_nmos w=2200u l=1u ng=220
xmtn TN NBT VEE VEE sg13_hv_nmos w=2200u l=1u ng=220

* C_T joins the tails at RF only; 3 pF damps the 2 L_E loop near 0.75
xctp TP TN cap_cmim w=44.7u l=44.7u
.ends rfpair
