session test: 1 kohm and 1 pF from a stepped source
v1 a 0 dc 0
r1 a b 1k
c1 b 0 1p
.end
