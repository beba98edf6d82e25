* netlist: the listed leaf, as the sign-off netlist gives it
.subckt leaf a b
r1 a b 2k
.ends leaf
