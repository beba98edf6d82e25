* overrange: one sample with vinp at vdda and vinn at vss, then in-range samples, whole circuit

* =============================================================================
* overrange.sp    recovery of the whole circuit from an overrange sample
* =============================================================================

.include th_bench.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* ----------------------------------------------------------------------------
* Input levels
* ----------------------------------------------------------------------------
* Hold k starts at k us; its level (differential) is set 440 ns earlier, in track:
* +0.45, vdda (vinp at vdda, vinn at vss), -0.9, +0.9, -0.45, +0.675 V.
* vinn at vss doubles the overdrive of the flip-around against vinn in range, and
* leaves the largest voltage on both sampling capacitors, so its DA memory is worst.
vsp vsp 0 pwl(0 1.425 1.56u 1.425 1.561u {vdd} 2.56u {vdd} 2.561u 0.75 3.56u 0.75 3.561u 1.65
+ 4.56u 1.65 4.561u 0.975 5.56u 0.975 5.561u 1.5375)
vsn vsn 0 pwl(0 0.975 1.56u 0.975 1.561u 0 2.56u 0 2.561u 1.65 3.56u 1.65 3.561u 0.75
+ 4.56u 0.75 4.561u 1.425 5.56u 1.425 5.561u 0.8625)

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
vsar   sar_src     0 pulse(0 {vdd} 1.003u 1n 1n 516n 1u)
vsarb  sarb_src    0 pulse({vdd} 0 1.003u 1n 1n 516n 1u)
vsare  sare_src    0 pulse(0 {vdd} 1.003u 1n 1n 514n 1u)
vsarr  sarrst_src  0 pulse({vdd} 0 0.999u 1n 1n 529n 1u)
vsarrb sarrstb_src 0 pulse(0 {vdd} 0.999u 1n 1n 529n 1u)

.control
save v(outp) v(outn) v(vsp) v(vsn) v(xdut.xana.sump) v(xdut.xana.sumn)
* Edges and breakpoints set the step; 10 ns bounds it between them
tran 2n 6.6u 0 10n
rusage all
let vin = v(vsp) - v(vsn)
let vout = v(outp) - v(outn)

* Summing nodes over the overrange hold
meas tran sump_min_v min v(xdut.xana.sump) from=2u to=2.55u
meas tran sumn_max_v max v(xdut.xana.sumn) from=2u to=2.55u

* In-range holds after the overrange one
let held_worst = 0
let k = 3
while k lt 7
  let tsample = k*1e-6
  let tread = tsample + 500e-9
  meas tran sampled find vin at=$&tsample
  meas tran held find vout at=$&tread
  let held_error = abs(held - sampled)
  if held_error gt held_worst
    let held_worst = held_error
  end
  let k = k + 1
end

let max_err_mv = held_worst*1e3
print max_err_mv
.endc
.end
