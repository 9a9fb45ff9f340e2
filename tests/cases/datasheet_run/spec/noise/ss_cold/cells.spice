* The cells of bench noise
* core, extracted by Magic
.subckt core vdd vss in sfo
.ends core
* bias
.subckt bias vdd vss ibias nb
.ends bias
