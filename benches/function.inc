* =============================================================================
* function.inc    eight alternating full-scale holds and their errors
* =============================================================================

.include th_bench.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* ----------------------------------------------------------------------------
* Input levels
* ----------------------------------------------------------------------------
* Hold k starts at k us, and its level (differential) is applied next_level after hold k-1
* starts: +0.9, -0.9, +0.45, -0.675, +0.8, -0.3, +0.6, -0.85 V. The deck sets next_level.
vsp vsp 0 pwl(0 1.65
+ {1u+next_level} 1.65   {1.001u+next_level} 0.75
+ {2u+next_level} 0.75   {2.001u+next_level} 1.425
+ {3u+next_level} 1.425  {3.001u+next_level} 0.8625
+ {4u+next_level} 0.8625 {4.001u+next_level} 1.6
+ {5u+next_level} 1.6    {5.001u+next_level} 1.05
+ {6u+next_level} 1.05   {6.001u+next_level} 1.5
+ {7u+next_level} 1.5    {7.001u+next_level} 0.775)
vsn vsn 0 pwl(0 0.75
+ {1u+next_level} 0.75   {1.001u+next_level} 1.65
+ {2u+next_level} 1.65   {2.001u+next_level} 0.975
+ {3u+next_level} 0.975  {3.001u+next_level} 1.5375
+ {4u+next_level} 1.5375 {4.001u+next_level} 0.8
+ {5u+next_level} 0.8    {5.001u+next_level} 1.35
+ {6u+next_level} 1.35   {6.001u+next_level} 0.9
+ {7u+next_level} 0.9    {7.001u+next_level} 1.625)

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
save v(outp) v(outn) v(vsp) v(vsn) v(xload.topp) v(xload.topn) v(xload.botp) v(xload.botn)
save v(vdda) v(xdut.xana.p1) v(xdut.xana.p1eb) v(xdut.xana.p2) v(xdut.xana.sump)
+ v(xdut.xana.sumn) v(xdut.xana.rail)
* Edges and breakpoints set the step; 10 ns bounds it between them
tran 2n 8.6u 0 10n
rusage all
let vin = v(vsp) - v(vsn)
let vout = v(outp) - v(outn)
let vsar = v(xload.topp) - v(xload.botp) - v(xload.topn) + v(xload.botn)

let held_worst = 0
let sar_worst = 0
let k = 1
while k lt 9
  let tsample = k*1e-6
  let tread = tsample + 500e-9
  let tcapture = tsample + 528e-9
  meas tran sampled find vin at=$&tsample
  meas tran held find vout at=$&tread
  meas tran captured find vsar at=$&tcapture
  let held_error = abs(held - sampled)
  let sar_error = abs(captured - sampled)
  if held_error gt held_worst
    let held_worst = held_error
  end
  if sar_error gt sar_worst
    let sar_worst = sar_error
  end
  let k = k + 1
end

* The SAR's capture is judged on its own, so a late SAR switch that sees the output reset
* shows even when the held output is right.
let max_err_mv = held_worst*1e3
let sar_err_mv = sar_worst*1e3
print max_err_mv sar_err_mv

* Early sampling edge with the real gate loads: p1eb past 0.7 V ahead of p1 at half supply, at
* the second sample (target at least 1 ns)
let half = v(vdda)[0] / 2
meas tran t_p1eb_rise when v(xdut.xana.p1eb)=0.7 rise=1 td=1.5u
meas tran t_p1_fall when v(xdut.xana.p1)=$&half fall=1 td=1.5u
let lead_p1e_ns = 1e9 * (t_p1_fall - t_p1eb_rise)

* Gate rail and the top-plate switches' gate against the higher summing node through every
* hold (target at least 0)
let p2_on = v(xdut.xana.p2) gt half
let sum_high = 0.5 * (v(xdut.xana.sump) + v(xdut.xana.sumn) + abs(v(xdut.xana.sump) - v(xdut.xana.sumn)))
let margin = (v(xdut.xana.p1eb) - sum_high) * p2_on + 10 * (1 - p2_on)
let gate_margin_mv = 1e3 * vecmin(margin)
let rail_min_v = vecmin(v(xdut.xana.rail))
let rail_max_v = vecmax(v(xdut.xana.rail))
print lead_p1e_ns gate_margin_mv rail_min_v rail_max_v
.endc
