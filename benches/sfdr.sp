* sfdr: 4 lead-in and 64 coherent held samples of a full-scale 31/64 MHz sine

* =============================================================================
* sfdr.sp    spurious-free dynamic range of the held samples
* =============================================================================

.include th_bench.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* 1.8 Vpp differential at 31/64 MHz, so 64 samples at 1 MS/s hold 31 whole periods.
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
save v(outp) v(outn)
* Edges and breakpoints set the step; 10 ns bounds it between them
tran 2n 68.6u 0 10n
rusage all
let vout = v(outp) - v(outn)

* Held samples at 500 ns into holds 5 to 68, written for tools/sfdr.tcl
echo "# held differential output, V" > sfdr_samples.txt
let k = 0
while k lt 64
  let tread = (k + 5)*1e-6 + 500e-9
  meas tran held find vout at=$&tread
  echo "$&held" >> sfdr_samples.txt
  let k = k + 1
end
.endc
.end
