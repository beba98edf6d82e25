pm loop gain of the hold configuration
* =============================================================================
* pm.sp    phase margin of the differential and common-mode loops in hold
* =============================================================================

.include ../spice/caparray.spice
.include ../spice/holdamp.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include pm.inc
.end
