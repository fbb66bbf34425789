* output buffer: differential emitter follower into the next stage
.subckt outbuf TKP TKN OUTP OUTN NBE NBEC VCC VEE

* collector drop 0.6 V keeps Vce under 1.6 V when cold, decoupled at f0
xrc VCC CB VEE rppd w=8u l=0.9u
xcc CB VEE cap_cmim w=40u l=40u

* 8 mA a side, 1.3 times the peak current into 50 ohm, 60 fF and the sink;
* 1 mA an emitter, fT 305 GHz (sizing tables)
xqp1 CB TKP OUTP VEE npn13G2 Nx=8
xqn1 CB TKN OUTN VEE npn13G2 Nx=8

* cascoded sinks; the narrow cascode keeps drain capacitance off the output, and the
* stack needs 0.85 V, against 1.1 V at the lowest output swing at slow_cold
xmsp SP NBE VEE VEE sg13_hv_nmos w=400u l=0.5u ng=40
xmsn SN NBE VEE VEE sg13_hv_nmos w=400u l=0.5u ng=40
xmcp OUTP NBEC SP VEE sg13_hv_nmos w=128u l=0.5u ng=16
xmcn OUTN NBEC SN VEE sg13_hv_nmos w=128u l=0.5u ng=16
.ends outbuf
