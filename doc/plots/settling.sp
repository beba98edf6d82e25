* settling: held output after a full-scale step, the settle bench's sequence, for the datasheet

* =============================================================================
* settling.sp    held output after a full-scale step, for plotting
* =============================================================================

.include ../../benches/settle.sp

* The settle bench's own control block runs first and leaves its transient as the current plot.
.control
let settle_uv = 1000 * dev_mv
let rise_dev_mv = 1000 * (vout - rise_500)
let fall_dev_mv = 1000 * (vout - fall_500)
print settle_uv rise_500 fall_500
write settling.raw vout rise_dev_mv fall_dev_mv
.endc
.end
