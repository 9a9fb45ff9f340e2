* The cells of bench loop
* core
.subckt core vdd vss in sfo
.ends core
* bias
.subckt bias vdd vss ibias nb
.ends bias
