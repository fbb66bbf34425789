session test: a deck with an unknown model
v1 a 0 dc 1
q1 a a 0 nomodel
.end
