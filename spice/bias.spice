* =============================================================================
* bias.spice    constant-gm reference with start-up
* =============================================================================

.subckt bias vdda vss ibias

* -----------------------------------------------------------------------------
* NMOS core, ratio 4
* -----------------------------------------------------------------------------
xmn1  n1    n1    vss   vss   sg13_hv_nmos w=40u  l=4u ng=4   $ 40u/4u: moderate inversion at 10 uA, spread of 1.9 over corners
xmn2  pb    n1    ns    vss   sg13_hv_nmos w=160u l=4u ng=16  $ 4 x xmn1 in matched fingers, sets the Vgs step on xr1
xr1   ns    vss   vss   rppd  w=2u l=63u                      $ 63u/2u: 8.2 kOhm, 9.6 uA typ, 7.3 to 13.7 uA over corners

* -----------------------------------------------------------------------------
* PMOS mirror and output
* -----------------------------------------------------------------------------
xmp1  n1    pb    vdda  vdda  sg13_hv_pmos w=20u l=4u ng=2    $ 20u/4u: Vsg 1.05 V, long for low supply sensitivity
xmp2  pb    pb    vdda  vdda  sg13_hv_pmos w=20u l=4u ng=2    $ same as xmp1
xmp3  ibias pb    vdda  vdda  sg13_hv_pmos w=20u l=4u ng=2    $ 1:1 copy, moves 0.3 % over 0.5 to 2 V, so no cascode

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* st follows vdda through the weak pull-up until n1 rises, then xms2 holds it low
* and xms1 is off, so no current reaches the core in steady state.
xms3  st    vss   vdda  vdda  sg13_hv_pmos w=0.3u l=80u       $ 0.3u/80u: weak pull-up, 0.4 uA bleed (0.6 uA ff_cold)
xms2  st    n1    vss   vss   sg13_hv_nmos w=4u   l=1u        $ 4u/1u: holds st near 30 mV once the core runs
xms1  pb    st    vss   vss   sg13_hv_nmos w=1u   l=4u        $ 1u/4u: weak kick, no supply current overshoot

.ends bias
