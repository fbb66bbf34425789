enkdoubler20 dcop: operating point of the DC plan, input off, code 16
.include ../spice/enkdoubler20.spice
.include ../spice/inductor.spice
.param fin=10g ain=0 supkick=0 code4=1 code3=0 code2=0 code1=0 code0=0
.include source.inc
.include code.inc
.control
op
let lo_base_v = v(xdut.xlo.bp)
let quad_base_v = v(xdut.lop)
let quad_emitter_v = v(xdut.xpq)
let rf_base_v = v(xdut.bp)
let rf_emitter_v = v(xdut.emp)
let tail_v = v(xdut.tp)
let tank_centre_v = v(xdut.tc)
let outbuf_emitter_v = v(outp)
let vbrf_v = v(xdut.vbrf)
let rf_vbe_v = v(xdut.bp) - v(xdut.emp)
let quad_vbe_v = v(xdut.lop) - v(xdut.xpq)
let lo_vbe_v = v(xdut.xlo.bp) - v(xdut.xlo.ep)
let idle_ma = -i(vcc)*1000
print lo_base_v quad_base_v quad_emitter_v rf_base_v rf_emitter_v tail_v tank_centre_v outbuf_emitter_v vbrf_v
print rf_vbe_v quad_vbe_v lo_vbe_v idle_ma
.endc
.end
