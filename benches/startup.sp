startup bench: bias and hold amplifier start-up after a supply ramp
* =============================================================================
* startup.sp    bias start-up from a 10 us supply ramp
* =============================================================================
.include ../spice/bias.spice
.include ../spice/holdamp.spice
.include ../spice/gaterail.spice
.include startup.inc
.end
