* droop: full-scale DC held for 1 us from an equilibrium track, whole circuit

* =============================================================================
* droop.sp    held output droop over a stretched hold
* =============================================================================

.include th_bench.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* +FS DC from the operating point, which is a track, so every absorption branch starts in
* equilibrium and the flip-around keeps it there.
vsp vsp 0 1.65
vsn vsn 0 0.75

* ----------------------------------------------------------------------------
* Clocks and logic
* ----------------------------------------------------------------------------
* One hold, stretched to 1 us, from 1 us
vclks  clk_s_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 2u 0 2.001u {vddd})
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


* SAR: connected through the hold
vsar   sar_src     0 pwl(0 0 1.003u 0 1.004u {vdd})
vsarb  sarb_src    0 pwl(0 {vdd} 1.003u {vdd} 1.004u 0)
vsare  sare_src    0 pwl(0 0 1.003u 0 1.004u {vdd})
vsarr  sarrst_src  0 pwl(0 {vdd} 0.999u {vdd} 1u 0)
vsarrb sarrstb_src 0 pwl(0 0 0.999u 0 1u {vdd})

.control
save v(outp) v(outn)
* Edges and breakpoints set the step; 10 ns bounds it between them
tran 2n 2u 0 10n
rusage all
let vout = v(outp) - v(outn)

meas tran early find vout at=1.3u
meas tran late find vout at=1.8u
let droop_mv = abs(late - early)*1e3
let held_v = late
print droop_mv held_v
.endc
.end
