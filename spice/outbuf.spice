* output buffer: differential emitter follower into the next stage
.subckt outbuf TKP TKN OUTP OUTN NBE NBEC VCC VEE

* collector drop of one Vbe, 32 followers at 0.5 mA: the outputs sit one Vbe under the tank
* centre, which is itself one Vbe under VCC, so the followers' Vce stays one Vbe over
* temperature instead of one Vbe plus a fixed drop. Bases on VCC through 41 ohm (2.2 mV at
* 53 uA), for the same operating-point reason as the tank centre's
xrcbb VCC CBB VEE rppd w=8u l=1u
xqd01 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd02 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd03 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd04 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd05 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd06 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd07 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd08 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd09 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd10 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd11 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd12 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd13 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd14 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd15 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd16 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd17 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd18 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd19 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd20 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd21 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd22 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd23 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd24 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd25 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd26 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd27 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd28 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd29 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd30 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd31 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd32 VCC CBB CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xcc CB VEE cap_cmim w=40u l=40u

* 8 mA a side, 1.3 times the peak current into 50 ohm, 60 fF and the sink;
* 1 mA an emitter, fT 305 GHz (sizing tables)
xqp1 CB TKP OUTP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp2 CB TKP OUTP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp3 CB TKP OUTP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp4 CB TKP OUTP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp5 CB TKP OUTP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp6 CB TKP OUTP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp7 CB TKP OUTP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqp8 CB TKP OUTP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn1 CB TKN OUTN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn2 CB TKN OUTN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn3 CB TKN OUTN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn4 CB TKN OUTN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn5 CB TKN OUTN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn6 CB TKN OUTN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn7 CB TKN OUTN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqn8 CB TKN OUTN VEE npn13G2 Nx=1 le=0.9u we=0.07u

* cascoded sinks; the narrow cascode keeps drain capacitance off the output, and the
* stack needs 0.85 V, against 1.1 V at the lowest output swing at slow_cold
xmsp SP NBE VEE VEE sg13_hv_nmos w=400u l=0.5u ng=40
xmsn SN NBE VEE VEE sg13_hv_nmos w=400u l=0.5u ng=40
xmcp OUTP NBEC SP VEE sg13_hv_nmos w=128u l=0.5u ng=16
xmcn OUTN NBEC SN VEE sg13_hv_nmos w=128u l=0.5u ng=16
.ends outbuf
