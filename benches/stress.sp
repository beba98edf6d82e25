* stress: every sg13_hv device's voltages in conversion and a test-mode reset, whole circuit

* =============================================================================
* stress.sp    device voltages of the whole circuit
* =============================================================================

.include th_bench.inc
* The short build resets for 4 cycles, so the test-mode measurement fits after the conversions.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_short.vvp"]

* ----------------------------------------------------------------------------
* Input levels
* ----------------------------------------------------------------------------
* Hold k starts at k us; its level is set 440 ns earlier, in track: +FS, -FS, both inputs at
* vss, both at vdda, vinp at vdda with vinn at vss, the reverse, then +FS again.
vsp vsp 0 pwl(0 1.65 1.56u 1.65 1.561u 0.75 2.56u 0.75 2.561u 0 3.56u 0 3.561u {vdd}
+ 4.56u {vdd} 4.561u {vdd} 5.56u {vdd} 5.561u 0 6.56u 0 6.561u 1.65)
vsn vsn 0 pwl(0 0.75 1.56u 0.75 1.561u 1.65 2.56u 1.65 2.561u 0 3.56u 0 3.561u {vdd}
+ 4.56u {vdd} 4.561u 0 5.56u 0 5.561u {vdd} 6.56u {vdd} 6.561u 0.75)

* ----------------------------------------------------------------------------
* Clocks and logic
* ----------------------------------------------------------------------------
* Seven conversions, then test mode from 7.8 us, entered in track. The start at 8.0 us runs
* one measurement (ts 1, th 8): the reset ends into track near 8.65 us, and the hold ends in
* the next reset near 9.55 us. clk_s falls at 7.9 us and stays low, as in test mode.
vclks  clk_s_conv 0 pulse({vddd} 0 1u 1n 1n 549n 1u 7)
vclkst clk_s_src clk_s_conv pwl(0 0 7.9u 0 7.901u {-vddd})
vclk   clk_src   0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vrst   rst_n_src 0 pwl(0 0 120n 0 121n {vddd})
vmode  mode_src  0 pwl(0 0 7.8u 0 7.801u {vddd})
vstart start_src 0 pwl(0 0 8.0u 0 8.001u {vddd})
vts3 ts3 0 0
vts2 ts2 0 0
vts1 ts1 0 0
vts0 ts0 0 {vddd}
vth9 th9 0 0
vth8 th8 0 0
vth7 th7 0 0
vth6 th6 0 0
vth5 th5 0 0
vth4 th4 0 0
vth3 th3 0 {vddd}
vth2 th2 0 0
vth1 th1 0 0
vth0 th0 0 0

* SAR: bottom plates open at 518 ns into hold, input switches at 520 ns, reset from 530 ns.
* From 7.9 us it samples throughout, as in test mode, its reset released 4 ns first.
vsar    sar_conv     0 pulse(0 {vdd} 1.003u 1n 1n 516n 1u 7)
vsart   sar_src      sar_conv     pwl(0 0 7.904u 0 7.905u {vdd})
vsarb   sarb_conv    0 pulse({vdd} 0 1.003u 1n 1n 516n 1u 7)
vsarbt  sarb_src     sarb_conv    pwl(0 0 7.904u 0 7.905u {-vdd})
vsare   sare_conv    0 pulse(0 {vdd} 1.003u 1n 1n 514n 1u 7)
vsaret  sare_src     sare_conv    pwl(0 0 7.904u 0 7.905u {vdd})
vsarr   sarrst_conv  0 pulse({vdd} 0 0.999u 1n 1n 529n 1u 7)
vsarrt  sarrst_src   sarrst_conv  pwl(0 0 7.9u 0 7.901u {-vdd})
vsarrb  sarrstb_conv 0 pulse(0 {vdd} 0.999u 1n 1n 529n 1u 7)
vsarrbt sarrstb_src  sarrstb_conv pwl(0 0 7.9u 0 7.901u {vdd})

* ----------------------------------------------------------------------------
* Run, probe spans and the boosted nodes
* ----------------------------------------------------------------------------
* The boosted gate g and the boost capacitor's top plate bt reach vin + vdda while on. Their
* junctions to the substrate (xmgd1's drain on g, the n-wells of xmc and xmpg on bt) are
* printed against vss, as in every bootstrapped switch, and not limited.
.control
tran 0.2n 9.8u
let window_conversion = time lt 7.8e-6
let window_testmode = time ge 7.8e-6
* Each input case from the track that sets it to the end of its hold
let window_vss = (time ge 2.56e-6) * (time lt 3.56e-6)
let window_vdda = (time ge 3.56e-6) * (time lt 4.56e-6)
let window_split = (time ge 4.56e-6) * (time lt 6.56e-6)
let half = v(vdda)[0] / 2
meas tran reset_entry_s when v(xdut.xana.prst)=$&half rise=1 td=7.7u
meas tran reset_exit_s when v(xdut.xana.prst)=$&half fall=1 td=7.9u
meas tran reset_from_hold_s when v(xdut.xana.prst)=$&half rise=1 td=8.6u
let vdda_v = v(vdda)[0]
let g_junction_max_v = max(vecmax(v(xdut.xana.xswp.g)), vecmax(v(xdut.xana.xswn.g)))
let bt_well_max_v = max(vecmax(v(xdut.xana.xswp.bt)), vecmax(v(xdut.xana.xswn.bt)))
print vdda_v g_junction_max_v bt_well_max_v

* The summing nodes' PMOS: gates on the gate rail against the lowest summing node, and the
* bottom plates' lowest level under the bottom-plate reset with its gate at vdda
let sum_min_v = min(vecmin(v(xdut.xana.sump)), vecmin(v(xdut.xana.sumn)))
let sum_gate_p = max(vecmax(v(xdut.xana.p1eb) - v(xdut.xana.sump)), vecmax(v(xdut.xana.prstb_sum) - v(xdut.xana.sump)))
let sum_gate_n = max(vecmax(v(xdut.xana.p1eb) - v(xdut.xana.sumn)), vecmax(v(xdut.xana.prstb_sum) - v(xdut.xana.sumn)))
let sum_gate_max_v = max(sum_gate_p, sum_gate_n)
let rail_max_v = vecmax(v(xdut.xana.rail))
meas tran bpp_min_v min v(xdut.xana.bpp)
meas tran bpn_min_v min v(xdut.xana.bpn)
let bp_min_v = min(bpp_min_v, bpn_min_v)
print sum_min_v sum_gate_max_v rail_max_v bp_min_v
.endc

.include stress_probe.inc
.end
