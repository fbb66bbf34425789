* bench source and load shared by the large-signal benches
* IREF: 1.20 V across a 12 kohm rppd, copied into the pin by a source that runs out of
* compliance about 0.1 V under VCC once the pin stops sinking (EN low)
vref rp 0 1.2
xrref rp ra 0 rppd w=1u l=46.2u
vamref ra 0 0
bref 0 irefs i=i(vamref)*tanh(max(v(vcc)-v(iref), 0)/0.1)
viref irefs iref 0

* input source of 100 ohm differential, ain volts a side (0.4472 V is 0 dBm available), soft start over 0.5 ns
bsp sp 0 v={ain}*sin(2*3.14159265*fin*time)*min(time/0.5n,1)
bsn sn 0 v={-ain}*sin(2*3.14159265*fin*time)*min(time/0.5n,1)
rsp sp inp 50
rsn sn inn 50

* next stage: 100 ohm differential rppd termination and 60 fF a side
xrload outp outn 0 rppd w=2u l=0.5u
xcloadp outp 0 cap_cmim w=6.3u l=6.3u
xcloadn outn 0 cap_cmim w=6.3u l=6.3u

* supply, with a 10 ps step of supkick volts at 0.5 ns for the kick bench
vcc vccs 0 {vdd}
vkick vcc vccs pulse(0 {supkick} 0.5n 2p 2p 10p 1)
* enable: starts at enstart times vdd, falls at tdown and rises again at tup, over edge; the
* defaults keep it high
.param tdown=1 tup=2 edge=1n enstart=1
ven en 0 pwl(0 {vdd*enstart} {tdown} {vdd*enstart} {tdown+edge} 0 {tup} 0 {tup+edge} {vdd})
xdut inp inn outp outn iref en t4 t3 t2 t1 t0 vcc 0 enkdoubler20
