* hold: bootswitches into the flip-around, full-scale DC of both polarities

* =============================================================================
* hold_bootswitch.sp    hold bench of the bootswitch configuration
* =============================================================================

* The configuration supplies bootswitch, so every other leaf comes from its schematic.
.include ../spice/phasegen.spice
.include ../spice/caparray.spice
.include ../spice/holdamp.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/gaterail.spice
.include hold.inc
.end
