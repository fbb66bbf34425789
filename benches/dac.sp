enkdoubler20 dac: LO off, DC across the quad bases at all 32 trim codes
.include ../spice/enkdoubler20.spice
.include ../spice/inductor.spice
.param fin=10g ain=0 supkick=0
.include source.inc
.csparam vddc={vdd}

* 1 Tohm from every node to ground, so the HBT thermal nodes find an operating point at -40 C
.options rshunt=1e12

* code swept as a number, split into 3.3 V CMOS bits through 2 kohm
vcode code 0 0
bt4 t4s 0 v={vdd}*floor(v(code)/16+1e-3)
bt3 t3s 0 v={vdd}*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
bt2 t2s 0 v={vdd}*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
bt1 t1s 0 v={vdd}*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
bt0 t0s 0 v={vdd}*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))
rt4 t4s t4 2k
rt3 t3s t3 2k
rt2 t2s t2 2k
rt1 t1s t1 2k
rt0 t0s t0 2k

.control
dc vcode 0 31 1
let lo = v(xdut.lop) - v(xdut.lon)
let bits = v(t4s)*16/vddc + v(t3s)*8/vddc + v(t2s)*4/vddc + v(t1s)*2/vddc + v(t0s)/vddc
set wr_singlescale
set wr_vecnames
wrdata dac.dat lo bits
.endc
.end
