startup bench: bias and hold amplifier start-up after a supply ramp
* =============================================================================
* startup_bias.sp    bias start-up from a 10 us supply ramp
* =============================================================================

* The configuration supplies bias, so its load comes from the schematic.

.include ../spice/holdamp.spice
.include ../spice/gaterail.spice
.include startup.inc
.end
