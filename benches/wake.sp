enkdoubler20 wake-up with the LO on: 0 dBm at 10 GHz, EN rising 5 ns after an operating point with EN low, code 16
.include ../spice/enkdoubler20.spice
.include ../spice/inductor.spice
.param fin=10g ain=0.4472 supkick=0 code4=1 code3=0 code2=0 code1=0 code0=0
.include source.inc
.include code.inc
.include tank_load.inc
* EN high for the on-state reference, then low from the transient's operating point until 5 ns,
* when the LO has run 4.5 ns from its soft start
.param tdown=1n tup=5n edge=1n enstart=1
* the record runs 254 ns past EN's rise at steps of 4 ps or less. Against reltol 1e-4 at fast_hot
* and on its models at -40 C, reltol 1e-3 reads the RF pair's largest Vce within 2 mV, the quad's
* up to 25 mV low and the output followers' steady-state peak up to 39 mV low, in under half the
* CPU time (1831 and 1981 s at 1e-4)
.options reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
* the on state at the operating point with EN high: VBRF and the supply current, which the
* record must reach again at its end for the wake-up to be over
dc vref 1.2 1.2 0.1
wrdata wake_on.dat v(xdut.vbrf) i(vcc)
alterparam enstart=0
reset
* every npn13G2 group's collector and emitter nets (benches/post.py, vce_pairs)
set probes = ( v(en) i(vcc) v(xdut.vbrf) v(vcc) v(outp) v(outn) v(xdut.xpr) v(xdut.xnr) v(xdut.emp) v(xdut.emn)
+ v(xdut.xpq) v(xdut.xnq) v(xdut.tkp) v(xdut.tkn) v(xdut.xlo.ep) v(xdut.xlo.en) v(xdut.xbuf.cb) v(xdut.xbias.cb)
+ v(xdut.tc) v(xdut.xcore.dum) )
save $probes
tran 4p 260n 0 4p
wrdata wake.dat $probes
.endc
.end
