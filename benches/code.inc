* trim code from 3.3 V CMOS drivers, 2 kohm output resistance
vt4 t4s 0 {vdd*code4}
vt3 t3s 0 {vdd*code3}
vt2 t2s 0 {vdd*code2}
vt1 t1s 0 {vdd*code1}
vt0 t0s 0 {vdd*code0}
rt4 t4s t4 2k
rt3 t3s t3 2k
rt2 t2s t2 2k
rt1 t1s t1 2k
rt0 t0s t0 2k
