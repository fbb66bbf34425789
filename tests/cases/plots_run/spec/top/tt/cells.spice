* The cells of bench top
* core, extracted by Magic
.subckt core A B
.ends core
* bias
.subckt bias A B
.ends bias
