enkdoubler20 kick: input off, a 1 mA 10 ps kick, differential and common mode
.include ../spice/enkdoubler20.spice
.include ../spice/inductor.spice
.param fin=10g ain=0 supkick=0 kickdm=1m kickcm=0
.param code4=1 code3=0 code2=0 code1=0 code0=0
.include source.inc
.include code.inc

* differential kick from INN into INP; common-mode kick into both inputs
ikickdm inn inp pulse(0 {kickdm} 0.5n 2p 2p 10p 1)
ikickcp 0 inp pulse(0 {kickcm} 0.5n 2p 2p 10p 1)
ikickcn 0 inn pulse(0 {kickcm} 0.5n 2p 2p 10p 1)

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(outp) v(outn) v(xdut.lop) v(xdut.lon) v(xdut.xpr) v(xdut.xpq) v(xdut.xnr) v(xdut.xnq) v(xdut.tkp) v(xdut.tkn) )
save $probes

* with the input off, 2 ps steps read the settling within 2 ps of 1 ps steps at half the CPU
tran 2p 3.5n 0 2p
wrdata kick_dm.dat $probes

alterparam kickdm=0
alterparam kickcm=1m
reset
tran 2p 3.5n 0 2p
wrdata kick_cm.dat $probes

alterparam kickcm=0
alterparam supkick=0.1
reset
tran 2p 3.5n 0 2p
wrdata kick_supply.dat $probes
.endc
.end
