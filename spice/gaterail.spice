* =============================================================================
* gaterail.spice    low high level for the summing-node switch gates
* =============================================================================

.subckt gaterail vdda vss vcm rail

* -----------------------------------------------------------------------------
* Divider, rail at vcm + (vdda - vcm) / 4
* -----------------------------------------------------------------------------
* The summing nodes fall to vcm - (vdda - vcm) in hold with both inputs at vdda and rise to
* vcm + 0.34 V at the start of hold, so the gate stress and the turn-off margin both scale with
* vdda - vcm. A tap at a quarter of it gives 1.8 V at 3.6 V and 1.65 V at 3.0 V over any corner,
* since the four units match.
xrt1  vdda  top1  vss   rppd  w=1u l=200u   $ 200u/1u: 52 kOhm unit, 10 uA into vcm at 3.3 V
xrt2  top1  top2  vss   rppd  w=1u l=200u   $ same unit as xrt1
xrt3  top2  rail  vss   rppd  w=1u l=200u   $ same unit as xrt1
xrb1  rail  vcm   vss   rppd  w=1u l=200u   $ same unit as xrt1, one of four

* -----------------------------------------------------------------------------
* Decoupling
* -----------------------------------------------------------------------------
* The drivers of p1eb and prstb_sum draw their load's charge from here at each rising edge and
* the divider (39 kOhm) restores it, 0.3 us a time constant, well inside the 1 us cycle.
xcd1  rail  vss   cap_cmim w=36.5u l=36.5u  $ 36.5u square: 2 pF, four give 8 pF, a 40 mV dip for 0.3 pC
xcd2  rail  vss   cap_cmim w=36.5u l=36.5u  $ same as xcd1
xcd3  rail  vss   cap_cmim w=36.5u l=36.5u  $ same as xcd1
xcd4  rail  vss   cap_cmim w=36.5u l=36.5u  $ same as xcd1

.ends gaterail
