* drawn core: RF pair, switching quad and trim DAC in one cell
.subckt core INP INN LOP LON XPR XNR XPQ XNQ BP BN TKP TKN EP EN TP TN VBRF NBT NBC IDAC
+ T4 T3 T2 T1 T0 VCC VEE
xrf INP INN BP BN XPR XNR EP EN TP TN VBRF NBT NBC VEE rfpair
xquad LOP LON XPQ XNQ TKP TKN VEE quad
xdac LOP LON T4 T3 T2 T1 T0 IDAC VCC VEE trimdac
.ends core
