* =============================================================================
* sarload.inc    SAR sampling load, 2 pF per side
* =============================================================================

* The SAR samples on its bottom plates: sare opens the bottom-plate switches first, so the
* sample carries a signal-independent charge, then sar opens the input switches. Both open
* between 500 and 540 ns into hold, and sarrst (sarrstb its complement) returns both plates to
* their reset levels.
.subckt sarload vdda vss vcm outp outn sar sarb sare sarrst sarrstb

* 10u/0.45u with 20u/0.45u: below 300 Ohm over the output range, tau 0.6 ns on 2 pF
xswpn outp  sar    topp vss  sg13_hv_nmos w=10u l=0.45u ng=2
xswpp outp  sarb   topp vdda sg13_hv_pmos w=20u l=0.45u ng=4
xswnn outn  sar    topn vss  sg13_hv_nmos w=10u l=0.45u ng=2
xswnp outn  sarb   topn vdda sg13_hv_pmos w=20u l=0.45u ng=4

* 36.5u square: 2.0 pF
xcp   topp  botp   cap_cmim w=36.5u l=36.5u
xcn   topn  botn   cap_cmim w=36.5u l=36.5u

* 10u/0.45u: bottom plates to ground while sampling
xbp   botp  sare   vss  vss  sg13_hv_nmos w=10u l=0.45u ng=2
xbn   botn  sare   vss  vss  sg13_hv_nmos w=10u l=0.45u ng=2

* Top-plate reset
* An off NMOS on the top plate loads the output through the SAR switch with its
* radiation-induced leak, so the reset is a PMOS. Its n-well (wellp, welln) is switched: on vcm
* while sarrst is high, so the reset has no body effect, and on vdda otherwise, so the drain
* junction stays reverse-biased while the top plate follows the output.
* 10u/0.45u ng=2: about 2.1 kOhm at ss_hot, 4 ns on 2 pF against a 470 ns reset
xrsp  topp  sarrstb vcm  wellp sg13_hv_pmos w=10u l=0.45u ng=2
xrsn  topn  sarrstb vcm  welln sg13_hv_pmos w=10u l=0.45u ng=2
* 2u/0.45u: well within 3 mV of vcm 3 ns after sarrst rises at ss_cold
xwcp  wellp sarrstb vcm  wellp sg13_hv_pmos w=2u  l=0.45u ng=1
xwcn  welln sarrstb vcm  welln sg13_hv_pmos w=2u  l=0.45u ng=1
* 2u/0.4u: well on vdda 1 ns after sarrst falls
xwsp  wellp sarrst  vdda vdda  sg13_hv_pmos w=2u  l=0.4u  ng=1
xwsn  welln sarrst  vdda vdda  sg13_hv_pmos w=2u  l=0.4u  ng=1
* Well junction to the substrate, which the MOS model leaves out: the kit's isolation-box
* figures on about 60 um2 and 32 um
xcwp  wellp vss     cparasitic c=20f
xcwn  welln vss     cparasitic c=20f

* 4u/0.45u: bottom plates to ground
xrbp  botp  sarrst  vss  vss   sg13_hv_nmos w=4u  l=0.45u ng=1
xrbn  botn  sarrst  vss  vss   sg13_hv_nmos w=4u  l=0.45u ng=1

.ends sarload
