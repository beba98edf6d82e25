* stress: every sg13_hv device's voltages over full-scale, vss and vdda inputs, whole circuit

* =============================================================================
* stress.sp    device voltages of the whole circuit
* =============================================================================

.include th_bench.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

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
vclks  clk_s_src 0 pulse({vddd} 0 1u 1n 1n 549n 1u)
vclk   clk_src   0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vrst   rst_n_src 0 pwl(0 0 120n 0 121n {vddd})
vmode  mode_src  0 0
vstart start_src 0 0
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

* SAR: bottom plates open at 518 ns into hold, input switches at 520 ns, reset from 530 ns
vsar   sar_src    0 pulse(0 {vdd} 1.003u 1n 1n 516n 1u)
vsarb  sarb_src   0 pulse({vdd} 0 1.003u 1n 1n 516n 1u)
vsare  sare_src   0 pulse(0 {vdd} 1.003u 1n 1n 514n 1u)
vsarr  sarrst_src 0 pulse({vdd} 0 0.999u 1n 1n 529n 1u)

* ----------------------------------------------------------------------------
* Run and the boosted nodes
* ----------------------------------------------------------------------------
* The boosted gate g and the boost capacitor's top plate bt reach vin + vdda while on. Their
* junctions to the substrate (xmgd1's drain on g, the n-wells of xmc and xmpg on bt) are
* printed against vss, as in every bootstrapped switch, and not limited.
.control
tran 0.2n 7.6u
let vdda_v = v(vdda)[0]
let g_junction_max_v = max(vecmax(v(xdut.xana.xswp.g)), vecmax(v(xdut.xana.xswn.g)))
let bt_well_max_v = max(vecmax(v(xdut.xana.xswp.bt)), vecmax(v(xdut.xana.xswn.bt)))
print vdda_v g_junction_max_v bt_well_max_v
.endc

.include stress_probe.inc
.end
