enkdoubler20 power-down: EN low for 3 us with the LO off, then the wake-up at code 31
.include ../spice/enkdoubler20.spice
.include ../spice/inductor.spice
.param fin=10g ain=0 supkick=0
.param code4=1 code3=1 code2=1 code1=1 code0=1
.include source.inc
.include code.inc
.param tdown=0.1u tup=3.1u edge=1n

* the DAC's output difference is read to a few uV on nodes near 2.5 V
.options reltol=1e-5 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames
* every npn13G2 group's collector and emitter nets too, for its largest Vce from the operating point
* through the power-down and the wake-up
set probes = ( v(en) i(vcc) i(viref) i(l.xdut.xlep.lcoil) i(l.xdut.xlen.lcoil) i(l.xdut.xlt.lhalfa) i(l.xdut.xlt.lhalfb)
+ @n.xdut.xlo.xmsp.nsg13_hv_nmos[ids] @n.xdut.xlo.xmsn.nsg13_hv_nmos[ids] @n.xdut.xbuf.xmsp.nsg13_hv_nmos[ids]
+ @n.xdut.xbuf.xmsn.nsg13_hv_nmos[ids] @n.xdut.xbias.xmpic.nsg13_hv_pmos[ids] v(xdut.vbrf)
+ v(xdut.lop) v(xdut.lon) v(xdut.xlo.ep) v(xdut.xlo.en) v(vcc) v(outp) v(outn) v(xdut.xpr) v(xdut.xnr)
+ v(xdut.emp) v(xdut.emn) v(xdut.xpq) v(xdut.xnq) v(xdut.tkp) v(xdut.tkn) v(xdut.xbuf.cb) v(xdut.xbias.cb)
+ v(xdut.tc) v(xdut.xcore.dum) )
save $probes
tran 2n 4.6u 0 2n
wrdata power.dat $probes
.endc
.end
