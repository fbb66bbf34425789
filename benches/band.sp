enkdoubler20 band: 9.5, 10 and 10.5 GHz at 0 dBm, trim code 16
.include ../spice/enkdoubler20.spice
.include ../spice/inductor.spice
.param fin=10g ain=0.4472 supkick=0 code4=1 code3=0 code2=0 code1=0 code0=0
.include source.inc
.include code.inc
.control
set wr_singlescale
set wr_vecnames
set probes = ( v(outp) v(outn) v(vcc) v(xdut.lop) v(xdut.lon) v(xdut.xpr) v(xdut.xpq) v(xdut.xnr) v(xdut.xnq)
+ v(xdut.tkp) v(xdut.tkn) v(xdut.emp) v(xdut.emn) v(xdut.xlo.ep) v(xdut.xlo.en) v(xdut.xbuf.cb) v(xdut.xbias.cb) v(xdut.vbrf) )
save $probes

alterparam fin=9.5g
reset
tran 1p 4.106n 0 1p
wrdata band_95.dat $probes

alterparam fin=10g
reset
tran 1p 4n 0 1p
wrdata band_100.dat $probes

alterparam fin=10.5g
reset
tran 1p 3.905n 0 1p
wrdata band_105.dat $probes
.endc
.end
