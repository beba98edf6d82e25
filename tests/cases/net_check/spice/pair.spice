* =============================================================================
* pair.spice    two switches and a hold capacitor for the net test
* =============================================================================

.subckt pair vdd vss inp inn outp outn p1
xa   vdd   vss   inp   outp  p1    sw
xb   vdd   vss   inn   outn  p1    sw
xch  outp  outn  cap_cmim w=10u l=10u
.ends pair
