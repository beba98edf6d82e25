* =============================================================================
* testmux.spice    test-mode transmission gates to the tester pins
* =============================================================================

.subckt testmux vdda vss outp outn atp atn ptm ptmb

* -----------------------------------------------------------------------------
* Positive side
* -----------------------------------------------------------------------------
* Drains face outp, so the smaller middle diffusion loads the hold amplifier
* (21 fF off with the wire load).
xmnp  outp  ptm   atp   vss   sg13_hv_nmos w=10u l=0.5u ng=2   $ 10u/0.5u: with xmpp, 710 Ohm worst at ss_hot, 1.65 V
xmpp  outp  ptmb  atp   vdda  sg13_hv_pmos w=20u l=0.5u ng=4   $ 2x width for mobility, carries the top of the range

* -----------------------------------------------------------------------------
* Negative side
* -----------------------------------------------------------------------------
xmnn  outn  ptm   atn   vss   sg13_hv_nmos w=10u l=0.5u ng=2   $ as xmnp
xmpn  outn  ptmb  atn   vdda  sg13_hv_pmos w=20u l=0.5u ng=4   $ as xmpp

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
xcw1  outp  vss   cparasitic c=10f                         $ short run from holdamp
xcw2  outn  vss   cparasitic c=10f
xcw3  atp   vss   cparasitic c=50f                         $ long run to the pad
xcw4  atn   vss   cparasitic c=50f

.ends testmux
