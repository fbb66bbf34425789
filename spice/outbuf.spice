* output buffer: differential emitter follower into the next stage
.subckt outbuf TKP TKN OUTP OUTN NBE NBEC VCC VEE

* collector drop of one Vbe, 32 diode-connected units at 0.5 mA: the outputs sit one Vbe
* under the tank centre, which is itself one Vbe under VCC, so the followers' Vce stays one
* Vbe over temperature instead of one Vbe plus a fixed drop
xqd01 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd02 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd03 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd04 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd05 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd06 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd07 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd08 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd09 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd10 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd11 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd12 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd13 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd14 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd15 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd16 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd17 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd18 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd19 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd20 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd21 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd22 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd23 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd24 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd25 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd26 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd27 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd28 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd29 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd30 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd31 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqd32 VCC VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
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
