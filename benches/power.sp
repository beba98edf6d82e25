* power: whole circuit converting a full-scale sine at 1 MS/s, vdda power

* =============================================================================
* power.sp    analog supply power at 1 MS/s
* =============================================================================

.include th_bench.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Full scale at 31/64 MHz
vsp vsp 0 sin(1.2  0.45 484.375k 0 0 17)
vsn vsn 0 sin(1.2 -0.45 484.375k 0 0 17)

* ----------------------------------------------------------------------------
* Clocks and logic
* ----------------------------------------------------------------------------
* clk_s is high (track) from the start, then falls at every whole microsecond for a 550 ns hold.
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
vsar   sar_src     0 pulse(0 {vdd} 1.003u 1n 1n 516n 1u)
vsarb  sarb_src    0 pulse({vdd} 0 1.003u 1n 1n 516n 1u)
vsare  sare_src    0 pulse(0 {vdd} 1.003u 1n 1n 514n 1u)
vsarr  sarrst_src  0 pulse({vdd} 0 0.999u 1n 1n 529n 1u)
vsarrb sarrstb_src 0 pulse(0 {vdd} 0.999u 1n 1n 529n 1u)

.control
save i(vdda) v(vdda)
* Edges and breakpoints set the step; 10 ns bounds it between them
tran 2n 12u 0 10n
rusage all

* Ten conversions after the first two; current is taken from the transient, since a failed
* operating point turns into a transient one in silence.
meas tran supply_current avg i(vdda) from=2u to=12u
meas tran supply_volts avg v(vdda) from=2u to=12u
let analog_mw = -supply_current*supply_volts*1e3
print analog_mw
.endc
.end
