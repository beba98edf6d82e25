* testmode: one test-mode measurement of the whole circuit, held voltage at the tester pins

* =============================================================================
* testmode.sp    one test-mode measurement on the transistors
* =============================================================================

* Run by make testmode VIEW=transistors, which sets ts_cycles, th_cycles and level_v as
* parameters of the corner (signoff sim --at). The deck has no defaults of its own, so a run
* without them stops on an unknown parameter instead of measuring something else.

.include ../spice/th_top.spice
.include sarload.inc
.include da_testmode.inc

* The sequencer resets for 4 cycles here. The operating point tracks a zero input, so both
* plates of every Cs sit on vcm and every absorption branch holds 0 V, which is the relaxed
* state that the product's 500 us reset reaches (the design review, R1).
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_short.vvp"]

* ----------------------------------------------------------------------------
* Supplies and logic
* ----------------------------------------------------------------------------
vdda   vdda      0 {vdd}
vddd   vddd      0 {vddd}
vcmsrc vcmsrc    0 1.2
rcm    vcmsrc    vcm 50

* clk_s stays low through test mode, so the SAR keeps its switch closed.
vclks  clk_s_src 0 0
vclk   clk_src   0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vrst   rst_n_src 0 pwl(0 0 120n 0 121n {vddd})
vmode  mode_src  0 {vddd}
vstart start_src 0 pwl(0 0 420n 0 421n {vddd})
rclks  clk_s_src clk_s 50
rclk   clk_src   clk   50
rrstn  rst_n_src rst_n 50
rmode  mode_src  mode  50
rstart start_src start 50

* Codes
* Bit k of a code is floor(code/2^k) - 2 floor(code/2^(k+1)).
.func ts_bit(k) {floor(ts_cycles/pow(2, k)) - 2*floor(ts_cycles/pow(2, k + 1))}
.func th_bit(k) {floor(th_cycles/pow(2, k)) - 2*floor(th_cycles/pow(2, k + 1))}
vts3 ts3 0 {vddd*ts_bit(3)}
vts2 ts2 0 {vddd*ts_bit(2)}
vts1 ts1 0 {vddd*ts_bit(1)}
vts0 ts0 0 {vddd*ts_bit(0)}
vth9 th9 0 {vddd*th_bit(9)}
vth8 th8 0 {vddd*th_bit(8)}
vth7 th7 0 {vddd*th_bit(7)}
vth6 th6 0 {vddd*th_bit(6)}
vth5 th5 0 {vddd*th_bit(5)}
vth4 th4 0 {vddd*th_bit(4)}
vth3 th3 0 {vddd*th_bit(3)}
vth2 th2 0 {vddd*th_bit(2)}
vth1 th1 0 {vddd*th_bit(1)}
vth0 th0 0 {vddd*th_bit(0)}

* ----------------------------------------------------------------------------
* Input level
* ----------------------------------------------------------------------------
* The level is applied during the reset, before the measurement starts.
vsp vsp 0 pwl(0 1.2 0.3u 1.2 0.301u {1.2 + level_v/2})
vsn vsn 0 pwl(0 1.2 0.3u 1.2 0.301u {1.2 - level_v/2})
rsp vsp vinp 200
rsn vsn vinn 200

* ----------------------------------------------------------------------------
* Circuit, SAR load and tester
* ----------------------------------------------------------------------------
xdut vdda 0 vddd vcm vinp vinn outp outn atp atn clk_s clk rst_n mode start
+ ts3 ts2 ts1 ts0 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 th_top

vsar   sar     0 {vdd}
vsarb  sarb    0 0
vsare  sare    0 {vdd}
vsarr  sarrst  0 0
vsarrb sarrstb 0 {vdd}
xload vdda 0 vcm outp outn sar sarb sare sarrst sarrstb sarload

* Pad, package and tester input, off chip
ctp atp 0 10p
ctn atn 0 10p

* Boost capacitors: a start for the operating point only
.nodeset v(xdut.xana.xswp.bt)=3.1 v(xdut.xana.xswn.bt)=3.1 v(xdut.xana.xswp.g)=3.1
+ v(xdut.xana.xswn.g)=3.1
* phasegen's stack nodes between two off PMOS rest on leakage, and gmin stepping ran into NaN
* from them in some states and corners. This nodeset is a start only, as the one above.
.nodeset v(xdut.xana.xphase.e1)=1 v(xdut.xana.xphase.e2)=1 v(xdut.xana.xphase.h1)=1
+ v(xdut.xana.xphase.h2)=1 v(xdut.xana.xphase.o1)=1 v(xdut.xana.xphase.o2)=1
+ v(xdut.xana.xphase.o3)=1 v(xdut.xana.xphase.q1)=1 v(xdut.xana.xphase.q2)=1

* Reset ends near 1.05 us; the run stops 200 ns after the hold.
.param tstop={1.1u + (ts_cycles + th_cycles)*100n + 200n}
.tran 2n {tstop}

.control
save v(vdda) v(vddd) v(vsp) v(vsn) v(atp) v(atn) v(clk)
+ v(xdut.xana.p1) v(xdut.xana.p1e) v(xdut.xana.p2) v(xdut.xana.ptm)
run
let half = v(vdda)[0]/2
let half_logic = v(vddd)[0]/2
let p1 = v(xdut.xana.p1)
let p1e = v(xdut.xana.p1e)
let p2 = v(xdut.xana.p2)
let vin = v(vsp) - v(vsn)
let vtest = v(atp) - v(atn)

* phases of the measurement
meas tran track_start when p1=$&half rise=1
meas tran sample_time when p1e=$&half fall=1 td=$&track_start
meas tran track_end when p1=$&half fall=1 td=$&track_start
meas tran hold_start when p2=$&half rise=1 td=$&track_start
meas tran hold_end when p2=$&half fall=1 td=$&hold_start
let ts_ns = (track_end - track_start)*1e9
let th_us = (hold_end - hold_start)*1e6

* tester read 20 ns before the hold ends
let read_time = hold_end - 20e-9
let read_us = (read_time - sample_time)*1e6
meas tran sampled find vin at=$&sample_time
meas tran held find vtest at=$&read_time
let held_v = held
let sampled_v = sampled
let error_uv = (held - sampled)*1e6

* Read window. The clk edge that ends the hold opens the test mux before p2 falls, and the
* mux's charge then steps the pins, which keep it on the tester's 10 pF.
let edge_search = hold_end - 50e-9
meas tran end_edge when v(clk)=$&half_logic rise=1 td=$&edge_search
meas tran mux_open when v(xdut.xana.ptm)=$&half fall=1 td=$&edge_search
let window_us = (end_edge - sample_time)*1e6
let mux_open_ns = (mux_open - end_edge)*1e9
let p2_fall_ns = (hold_end - end_edge)*1e9
let after_time = hold_end + 100e-9
meas tran after find vtest at=$&after_time
let after_v = after
let step_uv = (after - held)*1e6
print ts_ns th_us read_us sampled_v held_v error_uv
print window_us mux_open_ns p2_fall_ns after_v step_uv
.endc
.end
