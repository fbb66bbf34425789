* drawn core: RF pair, switching quad and trim DAC in one cell
.subckt core INP INN LOP LON XPR XNR XPQ XNQ BP BN TKP TKN EP EN TP TN VBRF NBT NBC IDAC
+ T4 T3 T2 T1 T0 VDUM VCC VEE
xrf INP INN BP BN XPR XNR EP EN TP TN VBRF NBT NBC VEE rfpair
xquad LOP LON XPQ XNQ TKP TKN VEE quad
xdac LOP LON T4 T3 T2 T1 T0 IDAC VCC VEE trimdac

* dummies: a unit at each end of the RF array's five rows and a ring of twenty around the
* quad, so that every active unit has the same neighbours. Each is a diode on DUM with its
* emitter on VEE: a unit with no current at all stops the operating point at 27 C on the ss
* and ff models. 80 kohm of rhigh from VDUM gives the thirty about 1 uA each at tt
* (0.6 to 2 uA over the corners), 0.1 mW in all. VDUM is a pin of its own, so that the
* bias block can switch these 30 uA off in power-down
xrdum VDUM DUM VEE rhigh w=0.5u l=27u
xdum01 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum02 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum03 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum04 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum05 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum06 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum07 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum08 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum09 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum10 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum11 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum12 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum13 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum14 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum15 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum16 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum17 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum18 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum19 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum20 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum21 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum22 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum23 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum24 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum25 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum26 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum27 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum28 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum29 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
xdum30 DUM DUM VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
.ends core
