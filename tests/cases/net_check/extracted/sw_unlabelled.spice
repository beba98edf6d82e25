* =============================================================================
* sw.spice    extraction of the test switch, bt without its label
* =============================================================================

.subckt sw vdd vss in out p1
X0 out g in vss sg13_hv_nmos w=2u l=0.45u ng=1
X1 in g out vss sg13_hv_nmos w=2u l=0.45u ng=1
X2 a_n12_40# bb cap_cmim w=10u l=10u
X3 vdd g a_n12_40# a_n12_40# sg13_hv_pmos w=1u l=0.4u ng=1
X4 bb g in vss sg13_hv_nmos w=1u l=0.45u ng=1
X5 g p1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
C0 g vss 3.52f
C1 a_n12_40# vss 1.04f
C2 bb vss 2.17f
C3 out vss 0.86f **FLOATING
.ends
