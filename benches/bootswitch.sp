bootswitch testbench
* =============================================================================
* bootswitch.sp    on-resistance and tracking of one switch
* =============================================================================

.include ../spice/bootswitch.spice
.include da_bootswitch.inc

* -----------------------------------------------------------------------------
* Supply and clocks
* -----------------------------------------------------------------------------

vsup   vdda  0     {vdd}
vclk1  c1    0     pulse(0 {vdd} 50n 1n 1n 449n 1u)
vclk1b c1b   0     pulse({vdd} 0 50n 1n 1n 449n 1u)
rclk1  c1    p1    50
rclk1b c1b   p1b   50

* -----------------------------------------------------------------------------
* Ron switch
* -----------------------------------------------------------------------------

* Levels change in the off phase: warm-up, then 0.75, 1.2 and 1.65 V.
vsrca  srca  0     pwl(0 1.2  1.7u 1.2  1.701u 0.75  2.7u 0.75  2.701u 1.2
+                      3.7u 1.2  3.701u 1.65)
rsrca  srca  vina  200

* The probe draws about 200 uA from the load for 150 ns late in each on phase.
vstep  inj   srca  pwl(0 0  2.3u 0  2.301u -2  2.45u -2  2.451u 0
+                      3.3u 0  3.301u -2  3.45u -2  3.451u 0
+                      4.3u 0  4.301u -2  4.45u -2  4.451u 0)
rinj   vouta inj   10k

vcm    cm0   0     1.2
rcm    cm0   top   50
xcsa   top   vouta cap_cmim w=25.82u l=25.82u
cwa    vouta 0     100f

xduta  vdda  0     vina  vouta p1    p1b   bootswitch

* -----------------------------------------------------------------------------
* Tracking and overdrive switch
* -----------------------------------------------------------------------------

* Full-scale step, the two rails, then a full-scale step back into range
vsrcb  srcb  0     pwl(0 0.75  1.7u 0.75  1.701u 1.65  2.7u 1.65  2.701u {vdd}
+                      3.7u {vdd}  3.701u 0  4.7u 0  4.701u 1.65)
rsrcb  srcb  vinb  200

* 1 pF bottom plate load, top plate on vcm as in track
xcsb   top   voutb cap_cmim w=25.82u l=25.82u
cwb    voutb 0     100f

xdutb  vdda  0     vinb  voutb p1    p1b   bootswitch

* -----------------------------------------------------------------------------
* Analysis and figures
* -----------------------------------------------------------------------------

.control
tran 0.1n 5.6u

* Ron from the step in switch drop over the step in current
let vdrop = v(vina) - v(vouta)
let isw   = (v(srca) - v(vina)) / 200
meas tran drop_a  find vdrop at=2.29u
meas tran drop_b  find vdrop at=2.44u
meas tran isw_a   find isw   at=2.29u
meas tran isw_b   find isw   at=2.44u
meas tran drop_c  find vdrop at=3.29u
meas tran drop_d  find vdrop at=3.44u
meas tran isw_c   find isw   at=3.29u
meas tran isw_d   find isw   at=3.44u
meas tran drop_e  find vdrop at=4.29u
meas tran drop_f  find vdrop at=4.44u
meas tran isw_e   find isw   at=4.29u
meas tran isw_f   find isw   at=4.44u
let ron_lo_ohm  = (drop_b - drop_a) / (isw_b - isw_a)
let ron_mid_ohm = (drop_d - drop_c) / (isw_d - isw_c)
let ron_hi_ohm  = (drop_f - drop_e) / (isw_f - isw_e)
let ron_max_ohm = ron_lo_ohm
if ron_mid_ohm gt ron_max_ohm
  let ron_max_ohm = ron_mid_ohm
end
if ron_hi_ohm gt ron_max_ohm
  let ron_max_ohm = ron_hi_ohm
end
print ron_lo_ohm ron_mid_ohm ron_hi_ohm
print ron_max_ohm

* Tracking at the end of a full-scale step, in range and after the rails
let vtrk = v(vinb) - v(voutb)
meas tran err_a find vtrk at=2.495u
meas tran err_b find vtrk at=5.495u
let track_err_mv = 1000 * abs(err_a)
if abs(err_b) gt abs(err_a)
  let track_err_mv = 1000 * abs(err_b)
end
print track_err_mv

* Off with vout held at vdda while vin drops to vss
meas tran held_a find v(voutb) at=3.6u
meas tran held_b find v(voutb) at=4.04u
let off_droop_mv = 1000 * abs(held_b - held_a)
print off_droop_mv
.endc

.end
