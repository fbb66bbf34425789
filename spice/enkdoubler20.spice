* enkdoubler20 top level: blocks, termination, emitter inductors, tank, decoupling
.subckt enkdoubler20 INP INN OUTP OUTN IREF EN T4 T3 T2 T1 T0 VCC VEE

* input termination, 2 x 50 ohm to a decoupled centre tap
xrtp INP TAP VEE rppd w=4u l=0.5u
xrtn INN TAP VEE rppd w=4u l=0.5u
xctap TAP VEE cap_cmim w=40u l=40u
xrtap TAP VEE VEE rppd w=1u l=39u

* blocks
xbias IREF NBT NBE NBEC NBC VBRF IDAC VDUM EN VCC VEE bias
xcore INRP INRN LOP LON XPR XNR XPQ XNQ BP BN TKP TKN EMP EMN TP TN VBRF NBT NBC IDAC
+ T4 T3 T2 T1 T0 VDUM VCC VEE core
xlo INLP INLN LOP LON NBE NBEC VCC VEE loshift
xbuf TKP TKN OUTBP OUTBN NBE NBEC VCC VEE outbuf

* emitter inductors, off core
xlep EMP TP inductor l=1.0n q=10 f=10g
xlen EMN TN inductor l=1.0n q=10 f=10g

* tank, resonant above the band with the collector node capacitance, so that its rise
* offsets the RF current's fall towards 10.5 GHz; the coupled centre-tapped spiral shorts
* the 2f0 common mode that node X pumps into the quad
xlt TKP TKN TC inductor_ct l=0.50n k=0.5 q=10 f=21g
xrlp TKP TC VEE rppd w=2u l=2.4u
xrln TKN TC VEE rppd w=2u l=2.4u
* centre tap one Vbe under VCC, 8 followers at 0.55 mA. Node X sits two Vbe under VCC, so
* the quad's resting Vce follows one Vbe over temperature, not two. The bases take VCC through
* 82 ohm (1.5 mV at the 15 uA of base current), not a short: self-heated units with collector
* on base, straight on the supply, lose the operating point in the fast_hot mismatch samples
xrtcb VCC TCB VEE rppd w=4u l=1u
xqtc1 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqtc2 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqtc3 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqtc4 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqtc5 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqtc6 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqtc7 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqtc8 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u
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
cwep EMP VEE 10f
cwen EMN VEE 10f
* termination to C_LO and to the core's divider, 100 um each and matched, 2 um Metal5
rwlp INP INLP 0.5
rwln INN INLN 0.5
cwlip INLP VEE 10f
cwlin INLN VEE 10f
rwrp INP INRP 0.5
rwrn INN INRN 0.5
cwrip INRP VEE 10f
cwrin INRN VEE 10f
* buffer emitters to the output pins, 60 um
rwop OUTBP OUTP 0.3
rwon OUTBN OUTN 0.3
cwop OUTBP VEE 6f
cwon OUTBN VEE 6f

.ends enkdoubler20
