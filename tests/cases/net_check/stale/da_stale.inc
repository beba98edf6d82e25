* Branches in the generator's format, on a plate net that the switch no longer has
rda1_1 xdut.xa.boot da1_1 {1e-08/(1.76e-3*(cap_carea*100+1.6e-15))}
cda1_1 da1_1 xdut.xa.bb {1.76e-3*(cap_carea*100+1.6e-15)}
