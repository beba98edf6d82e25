* =============================================================================
* sw_garbled.spice    extraction of the test switch, cut short
* =============================================================================

.subckt sw vdd vss in out p1
X0 out g in vss sg13_hv_nmos w=2u l=0.45u ng=1
X1 in g out vss sg13_hv_nmos w=2u l=0.45u ng=1
X2 bt
