trimdac dc check, 32 codes with LOP and LON held

.param vdd=3.3
.param vlo=2.4
.param iref=4.4u
.csparam vddc={vdd}
.csparam irefc={iref}

.include ../spice/trimdac.spice

* supply and reference
vvcc VCC 0 dc {vdd}
idac VCC IDAC dc {iref}
vpin VCC VCCDAC dc 0

* level-shifter nodes
vlop LOP 0 dc {vlo} ac 1
vlon LON 0 dc {vlo} ac 0

* code pins through 2 kohm
vbit4 bit4 0 dc 0
vbit3 bit3 0 dc 0
vbit2 bit2 0 dc 0
vbit1 bit1 0 dc 0
vbit0 bit0 0 dc 0
rbit4 bit4 T4 2k
rbit3 bit3 T3 2k
rbit2 bit2 T2 2k
rbit1 bit1 T1 2k
rbit0 bit0 T0 2k

xdac LOP LON T4 T3 T2 T1 T0 IDAC VCCDAC 0 trimdac

.control

* Every code op is read from its own plot, which is then destroyed. A failed op
* leaves no vectors to read, so its entry keeps the sentinel and the run fails.
let sentinel = 1e99
let diff = vector(32)*0 + sentinel
let idriver = vector(32)*0 + sentinel
let cap = vector(4)*0 + sentinel
let vidac = sentinel
let freq = 10e9

let code = 0
while code < 32
  let level = vddc*(floor(code/16) - 2*floor(code/32))
  alter vbit4 dc = $&level
  let level = vddc*(floor(code/8) - 2*floor(code/16))
  alter vbit3 dc = $&level
  let level = vddc*(floor(code/4) - 2*floor(code/8))
  alter vbit2 dc = $&level
  let level = vddc*(floor(code/2) - 2*floor(code/4))
  alter vbit1 dc = $&level
  let level = vddc*(code - 2*floor(code/2))
  alter vbit0 dc = $&level

  op
  let diff[code] = (i(vlop) - i(vlon))*1e6
  let idriver[code] = i(vpin)*1e9
  if code = 0
    let vidac = v(IDAC)
  end
  destroy $curplot

  * capacitance at both ends of the code range
  if code = 0 | code = 31
    let slot = 2*floor(code/31)
    alter vlop acmag = 1
    alter vlon acmag = 0
    ac lin 1 $&freq $&freq
    let cap[slot] = -imag(i(vlop))/(2*pi*freq)*1e15
    destroy $curplot
    alter vlop acmag = 0
    alter vlon acmag = 1
    ac lin 1 $&freq $&freq
    let cap[slot + 1] = -imag(i(vlon))/(2*pi*freq)*1e15
    destroy $curplot
  end

  let code = code + 1
end

if vecmax(diff) > 1e98 | vecmax(idriver) > 1e98 | vecmax(cap) > 1e98 | vidac > 1e98
  echo "error: an operating point or ac run gave no result"
  quit 1
end

echo "code  I(LON)-I(LOP) uA"
let code = 0
while code < 32
  let value = diff[code]
  echo "$&code  $&value"
  let code = code + 1
end

* unit, linearity and the 15 to 16 carry
let step = diff[1,31] - diff[0,30]
let lsb = (diff[31] - diff[0])/31
let unit = lsb/2
let dnl = step/lsb - 1
let dnlmax = vecmax(abs(dnl))
let inl = (diff - diff[0])/lsb - vector(32)
let inlmax = vecmax(abs(inl))
let carry = (step[15]/lsb - 1)*100
* A bench wired wrong gives a full scale far from 31 units, so stop there.
let total = (diff[31] - diff[0])/2
let expected = 31*irefc/4*1e6
if unit <= 0 | abs(total/expected - 1) > 0.5
  echo "error: output current far from 31 units of I(IDAC)/4"
  quit 1
end

let lopmax = max(cap[0], cap[2])
let lonmax = max(cap[1], cap[3])
let drivermax = vecmax(idriver)
echo "unit_ua = $&unit"
echo "dnl_max_lsb = $&dnlmax"
echo "inl_max_lsb = $&inlmax"
echo "carry_error_pct = $&carry"
echo "vidac_v = $&vidac"
echo "cap_lop_ff = $&lopmax"
echo "cap_lon_ff = $&lonmax"
echo "icc_na = $&drivermax"
quit 0
.endc

.end
