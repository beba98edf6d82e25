* function: eight holds of levels alternating across full scale, whole circuit at 1 MS/s

* =============================================================================
* function.sp    whole-circuit conversion-mode accuracy
* =============================================================================

.include function.inc
.end
