* enkdoubler20 top level: blocks, termination, emitter inductors, tank, decoupling
.subckt enkdoubler20 INP INN OUTP OUTN IREF T4 T3 T2 T1 T0 VCC VEE

* input termination, 2 x 50 ohm to a decoupled centre tap
xrtp INP TAP VEE rppd w=4u l=0.5u
xrtn INN TAP VEE rppd w=4u l=0.5u
xctap TAP VEE cap_cmim w=40u l=40u
xrtap TAP VEE VEE rppd w=1u l=39u

* blocks
xbias IREF NBE NBEC NBC VBRF IDAC VCC VEE bias
xcore INP INN LOP LON XPR XNR XPQ XNQ BP BN TKP TKN EP EN TP TN VBRF IREF NBC IDAC
+ T4 T3 T2 T1 T0 VCC VEE core
xlo INP INN LOP LON NBE NBEC VCC VEE loshift
xbuf TKP TKN OUTP OUTN NBE NBEC VCC VEE outbuf

* emitter inductors, off core
xlep EP TP inductor l=1.45n q=10 f=10g
xlen EN TN inductor l=1.45n q=10 f=10g

* tank, resonant near 21 GHz with the collector node capacitance; the coupled
* centre-tapped spiral shorts the 2f0 common mode that node X pumps into the quad
xlt TKP TKN TC inductor_ct l=0.64n k=0.5 q=10 f=21g
xrlp TKP TC VEE rppd w=2u l=2u
xrln TKN TC VEE rppd w=2u l=2u
* centre tap 0.85 V below VCC at 4.4 mA keeps the quad under 1.6 V cold
xrcm VCC TC VEE rppd w=4u l=2.7u
xctc TC VEE cap_cmim w=40u l=40u

* supply decoupling
xcvcc VCC VEE cap_cmim w=60u l=60u

* wire loads, estimated as 0.1 fF/um of Metal2/Metal3 over the planned routes. MOS junction
* areas come from the kit's own w and ng formula, since the netlists leave as and ad at 0
* RF collector pins to quad emitter pins, 5 um beside the core; 0.5 ohm series so the bench
* can read the current
rwxp XPR XPQ 0.5
rwxn XNR XNQ 0.5
cwxp XPQ VEE 0.5f
cwxn XNQ VEE 0.5f
* level shifter to the core's LO pins, 30 um
cwlp LOP VEE 3f
cwln LON VEE 3f
* quad collectors to tank and buffer, 80 um
cwtp TKP VEE 8f
cwtn TKN VEE 8f
* emitters to the inductor pads, 100 um
cwep EP VEE 10f
cwen EN VEE 10f

.ends enkdoubler20
