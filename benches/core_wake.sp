core wake: the trim DAC's gate line from empty at code 31, 4.4 uA switched into IDAC at 100 ns

.param vdd=3.3
.param ton=100n

* IDAC from a source that gives up its current as its headroom goes, as the bias block's
* PMOS copy does. Everything starts at 0 V (uic), so the gate line starts empty
vvcc VCC 0 dc {vdd}
bidac VCC IDAC i=4.4u*(time>ton)*tanh(max(v(VCC)-v(IDAC),0)/0.2)

* LO nodes held, and the quad's emitters at the same level, so that no base current mixes
* into the DAC's output. RF pair and tail sinks off, dummies fed from VCC
vlop LOP 0 dc 2.0
vlon LON 0 dc 2.0
vxq XQ 0 dc 2.0

* code 31: every bit at VCC
xdut 0 0 LOP LON XQ XQ XQ XQ 0 0 VCC VCC 0 0 0 0 0 0 0 IDAC
+ VCC VCC VCC VCC VCC VCC VCC 0 core

.option rshunt=1e12

.control
set num_threads=1
save i(vlop) i(vlon)
tran 1n 2u 0 1n uic
let diff = i(vlop) - i(vlon)

* settled level: the same source on from the start, as an operating point
alterparam ton=-1
reset
op
let settled = i(vlop) - i(vlon)
set level = "$&settled"

* error in codes (one code moves two units of total/31 between the pins)
setplot tran1
let code = 2*$level/31
let err = (diff - $level)/code
let late = err*(time gt 150n)
let over = vecmax(late)
let k = length(err) - 1
while k > 0
  let e = abs(err[k])
  if e gt 0.1
    break
  end
  let k = k - 1
end
let after = (time[k + 1] - 100n)*1e9
let ua = $level*1e6
echo "wake_settle_ns = $&after"
echo "wake_overshoot_code = $&over"
echo "settled_diff_ua = $&ua"
quit 0
.endc

.end
