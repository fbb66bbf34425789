enkdoubler20 dac: LO off, V(LOP,LON) at all 32 trim codes
.include ../spice/enkdoubler20.spice
.include ../spice/inductor.spice
.param fin=10g ain=0 supkick=0
.include source.inc
.csparam vddc={vdd}

* 1 Tohm from every node to ground, so the HBT thermal nodes find an operating point at -40 C
.options rshunt=1e12

* The code counts up by one every 20 ns, on 3.3 V CMOS bits with 20 ps edges through 2 kohm.
* A dc sweep of the code fell back to gmin stepping at nearly every point and once failed
* outright, because the Newton step that flips a driver swings the LO nodes by volts. The
* transient passes each flip in small steps, and 20 ns leaves the levels within 2 uV of
* the dc values. Only the settled end of each code is read, so the truncation error
* tolerance is loosened (trtol 100 against 7), which saves 40% of the iterations and moves
* no level by more than 1 uV.
.options trtol=100
vbit4 t4s 0 pulse(0 {vdd} 320n 20p 20p 319.98n 640n)
vbit3 t3s 0 pulse(0 {vdd} 160n 20p 20p 159.98n 320n)
vbit2 t2s 0 pulse(0 {vdd} 80n 20p 20p 79.98n 160n)
vbit1 t1s 0 pulse(0 {vdd} 40n 20p 20p 39.98n 80n)
vbit0 t0s 0 pulse(0 {vdd} 20n 20p 20p 19.98n 40n)
rt4 t4s t4 2k
rt3 t3s t3 2k
rt2 t2s t2 2k
rt1 t1s t1 2k
rt0 t0s t0 2k

.control
tran 10p 640n 0 4n
let lo = v(xdut.lop) - v(xdut.lon)
let drive = v(t4s)*16/vddc + v(t3s)*8/vddc + v(t2s)*4/vddc + v(t1s)*2/vddc + v(t0s)/vddc

* each code read at the time point where the next one starts, a breakpoint of the pulses
let levels = vector(32)
let readback = vector(32)
let code = 0
while code < 32
  let held = time le (code + 1)*20e-9 + 1e-13
  let last = mean(held)*length(held) - 1
  let levels[code] = lo[last]
  let readback[code] = drive[last]
  let code = code + 1
end

* a plot of its own, with the code as its scale
setplot new
let code = vector(32)
let lo = tran1.levels
let bits = tran1.readback
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac.dat lo bits
.endc
.end
