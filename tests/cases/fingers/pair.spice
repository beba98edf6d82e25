* pair, four fingers of one device and one of another
.subckt pair d g s b
X0 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.45u
X1 s g d b sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=0.45u
X2 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.45u
X3 s g d b sg13_hv_nmos ad=3p pd=8u
+ as=1p ps=4u w=5u l=0.45u
X4 d s g b sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u
C0 d s 1.5f
.ends
