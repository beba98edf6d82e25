* =============================================================================
* bootswitch.spice    bootstrapped NMOS input switch, one per side
* =============================================================================

.subckt bootswitch vdda vss vin vout p1 p1b

* -----------------------------------------------------------------------------
* Sampling switch
* -----------------------------------------------------------------------------

* 24u/0.45u: Ron about 60 Ohm typ, 120 Ohm at ss_hot with Vgs near 2.6 V
xms    vout  g     vin   vss   sg13_hv_nmos w=24u  l=0.45u ng=4

* -----------------------------------------------------------------------------
* Boost capacitor and its charge path
* -----------------------------------------------------------------------------

* 28u x 28u, 1.18 pF: about 8x the gate-side load, so Vgs stays near 0.9 vdda
xcb    bt    bb    cap_cmim w=28u l=28u

* 2u/0.4u: recharges Cboot in a few ns of the 550 ns off phase
xmc    vdda  g     bt    bt    sg13_hv_pmos w=2u   l=0.4u
* 8u/0.45u ng=2: grounds the bottom plate while off, tau about 0.1 ns
xmbb   bb    p1b   vss   vss   sg13_hv_nmos w=8u   l=0.45u ng=2

* -----------------------------------------------------------------------------
* Gate bootstrap while on
* -----------------------------------------------------------------------------

* 8u/0.45u ng=2: lifts the Cboot bottom plate to vin, a third of the switch
xmb    bb    g     vin   vss   sg13_hv_nmos w=8u   l=0.45u ng=2
* 8u/0.4u: charges the 60 fF switch gate from Cboot in well under 1 ns
xmpg   g     pg    bt    bt    sg13_hv_pmos w=8u   l=0.4u  ng=2

* The gate of xmpg follows bb rather than vss, so it never sees more than Vcb.
* 1u/0.45u: holds pg at bb once the gate is up
xmn1   pg    g     bb    vss   sg13_hv_nmos w=1u   l=0.45u
* 0.5u/2u: weak, starts the bootstrap while bb is still at vss
xmn2   pg    p1    bb    vss   sg13_hv_nmos w=0.5u l=2u
* 2u/0.4u: parks pg at vdda while off
xmp2   pg    p1    vdda  vdda  sg13_hv_pmos w=2u   l=0.4u

* -----------------------------------------------------------------------------
* Gate discharge
* -----------------------------------------------------------------------------

* The cascode node is lifted to vdda while on, so xmgd1 never carries more than vin.
* 4u/0.45u: cascode, pulls the gate down within about 1 ns
xmgd1  g     vdda  x     vss   sg13_hv_nmos w=4u   l=0.45u
* 1u/0.45u: narrower than the cascode, sets the gate's fall time
xmgd2  x     p1b   vss   vss   sg13_hv_nmos w=1u   l=0.45u
* 2u/0.4u: holds the cascode node at vdda while on
xmx    x     p1b   vdda  vdda  sg13_hv_pmos w=2u   l=0.4u

* At turn-off the gate still sits at vin + vdda. The follower keeps the cascode node within
* a threshold of the gate until the gate has come down with the boost capacitor, so xmgd1
* never sees more than vdda with vin at vdda.
* 2u/0.45u: twice xmgd2, so the follower holds x while xmgd2 pulls on it
xmgc   vdda  g     x     vss   sg13_hv_nmos w=2u   l=0.45u

.ends bootswitch
