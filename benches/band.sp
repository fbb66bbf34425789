enkdoubler20 band: 9.5, 10 and 10.5 GHz at 0 dBm, trim code 16
.include ../spice/enkdoubler20.spice
.include ../spice/inductor.spice
.param fin=10g ain=0.4472 supkick=0 code4=1 code3=0 code2=0 code1=0 code0=0
.include source.inc
.include code.inc
.include tank_load.inc

* Quadrature error from the quad's output DC term, over the last 20 cycles of each run. I_dc is
* the DC of the quad's differential collector current, through the tank inductor halves and load
* resistors. i_RF and its third harmonic are read across the 0.5 ohm wires into the RF
* collectors, referred to V(LOP, LON). The error is asin(2 (I_dc - I_dc3) / (a1 |i_RF|)), where a1
* and a3 are the cosine terms of tanh(V_LO cos / 2 V_T) at the measured LO amplitude and
* I_dc3 = (a3 / 2) Re(i_RF3). benches/post.py band does the arithmetic.
.control
set wr_singlescale
set wr_vecnames
set probes = ( v(outp) v(outn) v(vcc) v(xdut.lop) v(xdut.lon) v(xdut.xpr) v(xdut.xpq) v(xdut.xnr) v(xdut.xnq)
+ v(xdut.tkp) v(xdut.tkn) v(xdut.emp) v(xdut.emn) v(xdut.xlo.ep) v(xdut.xlo.en) v(xdut.xbuf.cb) v(xdut.xbias.cb) v(xdut.vbrf)
+ v(xdut.tc) v(xdut.xcore.dum)
+ l.xdut.xlt.lhalfa#branch l.xdut.xlt.lhalfb#branch i(vrtankcopy) )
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
