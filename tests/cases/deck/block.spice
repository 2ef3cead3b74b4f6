* a block that the netlist holds
.subckt block a b
r1 a b 1k
.ends
