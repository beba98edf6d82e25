* =============================================================================
* sarload.inc    SAR sampling load, 2 pF per side
* =============================================================================

* The SAR's own sampling switch and reset, driven by the bench: sar closes the switch during
* hold and opens it between 500 and 540 ns into hold, sarrst returns the capacitor to vcm.
.subckt sarload vdda vss vcm outp outn sar sarb sarrst
xswpn outp topp sar  vss  sg13_hv_nmos w=10u l=0.45u ng=2
xswpp outp topp sarb vdda sg13_hv_pmos w=20u l=0.45u ng=4
xswnn outn topn sar  vss  sg13_hv_nmos w=10u l=0.45u ng=2
xswnp outn topn sarb vdda sg13_hv_pmos w=20u l=0.45u ng=4
xrsp  topp vcm  sarrst vss sg13_hv_nmos w=4u l=0.45u ng=1
xrsn  topn vcm  sarrst vss sg13_hv_nmos w=4u l=0.45u ng=1
xcp   topp vss  cap_cmim w=36.5u l=36.5u
xcn   topn vss  cap_cmim w=36.5u l=36.5u
.ends sarload
