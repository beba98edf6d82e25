pm loop gain of the hold configuration
* =============================================================================
* pm_holdamp.sp    phase margin of the differential and common-mode loops in hold
* =============================================================================

* The configuration supplies holdamp, so every other leaf comes from its schematic.

.include ../spice/caparray.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include pm.inc
.end
