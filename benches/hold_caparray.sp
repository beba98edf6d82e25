* hold: bootswitches into the flip-around, full-scale DC of both polarities

* =============================================================================
* hold_caparray.sp    hold bench of the caparray configuration
* =============================================================================

* The configuration supplies caparray, so every other leaf comes from its schematic.
.include ../spice/phasegen.spice
.include ../spice/bootswitch.spice
.include ../spice/holdamp.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/gaterail.spice
.include hold.inc
.end
