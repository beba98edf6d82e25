* settle: full-scale steps of both polarities, whole circuit at 1 MS/s

* =============================================================================
* settle.sp    held output settling after a full-scale step
* =============================================================================

.include th_bench.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* ----------------------------------------------------------------------------
* Input levels
* ----------------------------------------------------------------------------
* Holds at 1, 2 and 3 us of -FS, +FS and -FS (differential -0.9, +0.9, -0.9 V).
vsp vsp 0 pwl(0 0.75 1.56u 0.75 1.561u 1.65 2.56u 1.65 2.561u 0.75)
vsn vsn 0 pwl(0 1.65 1.56u 1.65 1.561u 0.75 2.56u 0.75 2.561u 1.65)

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
save v(outp) v(outn)
* Edges and breakpoints set the step; 10 ns bounds it between them
tran 1n 3.6u 0 10n
rusage all
let vout = v(outp) - v(outn)

* -FS to +FS at hold 2, +FS to -FS at hold 3
meas tran rise_400 find vout at=2.4u
meas tran rise_500 find vout at=2.5u
meas tran fall_400 find vout at=3.4u
meas tran fall_500 find vout at=3.5u
let rise_mv = abs(rise_400 - rise_500)*1e3
let fall_mv = abs(fall_400 - fall_500)*1e3
let dev_mv = rise_mv
if fall_mv gt dev_mv
  let dev_mv = fall_mv
end
print rise_mv fall_mv dev_mv
.endc
.end
