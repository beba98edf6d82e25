* =============================================================================
* sw.spice    small bootstrapped switch, the drawn leaf of the net test
* =============================================================================

.subckt sw vdd vss in out p1
xms  out   g     in    vss   sg13_hv_nmos w=4u  l=0.45u
xcb  bt    bb    cap_cmim w=10u l=10u
xmc  vdd   g     bt    bt    sg13_hv_pmos w=1u  l=0.4u
xmb  bb    g     in    vss   sg13_hv_nmos w=1u  l=0.45u
xmd  g     p1    vss   vss   sg13_hv_nmos w=1u  l=0.45u
.ends sw
