* library: two cells in the kit's format
.subckt sg13g2_buf_2 X A VDD VSS
r1 X A 1
.ends
.subckt sg13g2_inv_2 Y A VDD VSS
r1 Y A 1
.ends
