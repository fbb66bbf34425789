enkdoubler20 pole: small-signal RF current against the RF base drive, LO off
.include ../spice/enkdoubler20.spice
.include ../spice/inductor.spice
.param fin=10g ain=0 supkick=0 code4=1 code3=0 code2=0 code1=0 code0=0
.include source.inc
.include code.inc

* differential test current into the input, on top of the 100 ohm source
itest inn inp dc 0 ac 1m

.control
ac lin 81 4g 28g
let vb = v(xdut.bp) - v(xdut.bn)
let irf = ((v(xdut.xpq) - v(xdut.xpr)) - (v(xdut.xnq) - v(xdut.xnr))) / 0.5
let ratio = irf / vb
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
set wr_singlescale
set wr_vecnames
wrdata pole.dat ratio_re ratio_im
.endc
.end
