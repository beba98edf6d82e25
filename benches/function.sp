* function: eight holds of levels alternating across full scale, whole circuit at 1 MS/s

* =============================================================================
* function.sp    whole-circuit conversion-mode accuracy
* =============================================================================

* Each level is applied in track, 440 ns before its hold
.param next_level=560n

.include function.inc
.end
