pm loop gain of the hold configuration
* =============================================================================
* pm_cmfb.sp    phase margin of the differential and common-mode loops in hold
* =============================================================================

* The configuration supplies cmfb, so every other leaf comes from its schematic.

.include ../spice/caparray.spice
.include ../spice/holdamp.spice
.include ../spice/bias.spice
.include pm.inc
.end
