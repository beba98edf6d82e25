* =============================================================================
* sarload.inc    SAR sampling load, 2 pF per side
* =============================================================================

* The SAR samples on its bottom plates: sare opens the bottom-plate switches first, so the
* sample carries a signal-independent charge, then sar opens the input switches. Both open
* between 500 and 540 ns into hold, and sarrst returns both plates to their reset levels.
.subckt sarload vdda vss vcm outp outn sar sarb sare sarrst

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

* 4u/0.45u: reset, top plates to vcm and bottom plates to ground
xrsp  topp  sarrst vcm  vss  sg13_hv_nmos w=4u  l=0.45u ng=1
xrsn  topn  sarrst vcm  vss  sg13_hv_nmos w=4u  l=0.45u ng=1
xrbp  botp  sarrst vss  vss  sg13_hv_nmos w=4u  l=0.45u ng=1
xrbn  botn  sarrst vss  vss  sg13_hv_nmos w=4u  l=0.45u ng=1

.ends sarload
