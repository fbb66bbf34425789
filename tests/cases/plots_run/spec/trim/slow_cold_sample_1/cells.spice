* The cells of bench trim
* core, extracted by Magic
.subckt core A B
.ends core
* bias
.subckt bias A B
.ends bias
