core trim reach: the DAC steering into the quad bases, LO nodes fed through R_LS-sized rppd

.param vdd=3.3
.csparam vddc={vdd}

.include ../spice/bias.spice

* IREF: 1.20 V across a 12 kohm rppd, copied into the pin; the bias block makes every gate line
vref rp 0 1.2
xrref rp ra 0 rppd w=1u l=46.2u
vamref ra 0 0
fref 0 IREF vamref 1
vvcc VCC 0 dc {vdd}
xbias IREF NBT NBE NBEC NBC VBRF IDAC VDUM VCC VCC 0 bias

* LO nodes from the level shifter's DC level through resistors the size of R_LS. vlo is
* LOP's level in each corner's DC plan and comes from the corner's params in core.toml
vlo lo 0 dc {vlo}
xrlp lo LOP 0 rppd w=2u l=0.82u
xrln lo LON 0 rppd w=2u l=0.82u

* RF pair biased with its input at rest, collectors joined to the quad emitters as at the
* top level, emitters to the tails through the L_E series resistance, quad into resistive loads
xrinp INP 0 0 rppd w=1u l=7.5u
xrinn INN 0 0 rppd w=1u l=7.5u
rlinkp XPR XPQ 0.5
rlinkn XNR XNQ 0.5
rlep EP TP 2
rlen EN TN 2
xrtkp VCC TKP 0 rppd w=1u l=0.6u
xrtkn VCC TKN 0 rppd w=1u l=0.6u

* code bits
vbit4 T4 0 dc 0
vbit3 T3 0 dc 0
vbit2 T2 0 dc 0
vbit1 T1 0 dc 0
vbit0 T0 0 dc 0

xdut INP INN LOP LON XPR XNR XPQ XNQ BP BN TKP TKN EP EN TP TN VBRF NBT NBC IDAC
+ T4 T3 T2 T1 T0 VDUM VCC 0 core

* Extraction leaves each rppd body as a node held only by capacitance and a 1e15 ohm
* resistor, and the cold operating point then stalls in gmin stepping. 1e12 ohm to ground
* at every node lets it converge and adds no more than a few pA.
.option rshunt=1e12

.control
set num_threads=1

* V(LOP,LON) at codes 0, 15, 16 and 31, an operating point each. Each result is carried back
* to the const plot, because destroying these op plots made ngspice crash. A failed op is an
* ngspice error, which voids the run.
let codes = vector(4)
let codes[1] = 15
let codes[2] = 16
let codes[3] = 31
let lo = vector(4)
let slot = 0
while slot < 4
  let code = codes[slot]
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
  let value = (v(LOP) - v(LON))*1000
  set result = "$&value"
  setplot const
  let lo[slot] = $result
  let slot = slot + 1
end

* reach about the midpoint of codes 15 and 16, so that an offset cancels
let mid = (lo[1] + lo[2])/2
let up = lo[3] - mid
let down = mid - lo[0]
let reach = up
if down < up
  let reach = down
end
let carry = lo[2] - lo[1]
let low = lo[0]
let high = lo[3]
echo "lo_code0_mv = $&low"
echo "lo_code31_mv = $&high"
echo "carry_step_mv = $&carry"
echo "trim_reach_mv = $&reach"
quit 0
.endc

.end
