enkdoubler20 top: 10 GHz, 0 dBm, trim code 16
.include ../spice/enkdoubler20.spice
.include ../spice/inductor.spice
.param fin=10g ain=0.4472 supkick=0 code4=1 code3=0 code2=0 code1=0 code0=0
.include source.inc
.include code.inc
.include tank_load.inc
.options method=gear reltol=1e-4
.control
set probes = ( v(outp) v(outn) v(vcc) i(vcc) v(xdut.lop) v(xdut.lon) v(xdut.xpr) v(xdut.xpq) v(xdut.xnr) v(xdut.xnq)
+ v(xdut.tkp) v(xdut.tkn) v(xdut.emp) v(xdut.emn) v(xdut.xlo.ep) v(xdut.xlo.en) v(xdut.xbuf.cb) v(xdut.xbias.cb) v(xdut.vbrf)
+ v(xdut.tc) v(xdut.xcore.dum)
+ l.xdut.xlt.lhalfa#branch l.xdut.xlt.lhalfb#branch i(vrtankcopy) )
save $probes
tran 1p 4n 0 1p
set wr_singlescale
set wr_vecnames
wrdata top.dat $probes
.endc
.end
