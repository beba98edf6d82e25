* tand: test mode from the reset state, ts 100 ns, reads at th 0.8, 3.2 and 12.8 us, two levels

* =============================================================================
* tand.sp    test-mode held errors for the loss-tangent fit
* =============================================================================

.include ../spice/th_top.spice
.include sarload.inc
.include da_tand.inc

* The sequencer resets for 4 cycles here. The operating point tracks a zero input, so both
* plates of every Cs sit on vcm and every absorption branch holds 0 V, which is the relaxed
* state that the product's 500 us reset reaches.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_short.vvp"]

* ----------------------------------------------------------------------------
* Supplies and shared logic
* ----------------------------------------------------------------------------
* Each level runs on its own copy of the circuit, side by side in one transient, because
* d_cosim can't restart Icarus for a second run in one ngspice session, nor run two. The
* sequencer of the +FS copy drives the -FS copy's analog part through kit buffers of its own.
* Otherwise the copies share only ideal sources, so neither sees the other.
vdda   vdda      0 {vdd}
vddd   vddd      0 {vddd}

* clk_s stays low through test mode, so the SAR keeps its switch closed.
vclks  clk_s_src 0 0
vclk   clk_src   0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vrst   rst_n_src 0 pwl(0 0 120n 0 121n {vddd})
vmode  mode_src  0 {vddd}
vstart start_src 0 pwl(0 0 420n 0 421n {vddd})

* ts = 1, th = 130
vts3 ts3 0 0
vts2 ts2 0 0
vts1 ts1 0 0
vts0 ts0 0 {vddd}
vth9 th9 0 0
vth8 th8 0 0
vth7 th7 0 {vddd}
vth6 th6 0 0
vth5 th5 0 0
vth4 th4 0 0
vth3 th3 0 0
vth2 th2 0 0
vth1 th1 0 {vddd}
vth0 th0 0 0

* SAR sampling throughout
vsar   sar    0 {vdd}
vsarb  sarb   0 0
vsare  sare   0 {vdd}
vsarr  sarrst 0 0
vsarrb sarrstb 0 {vdd}

* ----------------------------------------------------------------------------
* Level +FS
* ----------------------------------------------------------------------------
* The level is applied during the reset, before the measurement starts.
vcmpos   vcmsrc_pos 0 1.2
rcmpos   vcmsrc_pos vcm_pos 50
vsppos   vsp_pos 0 pwl(0 1.2 0.3u 1.2 0.301u 1.65)
vsnpos   vsn_pos 0 pwl(0 1.2 0.3u 1.2 0.301u 0.75)
rsppos   vsp_pos vinp_pos 200
rsnpos   vsn_pos vinn_pos 200
rclkspos clk_s_src clk_s_pos 50
rclkpos  clk_src   clk_pos   50
rrstpos  rst_n_src rst_n_pos 50
rmodepos mode_src  mode_pos  50
rstrtpos start_src start_pos 50

xpos vdda 0 vddd vcm_pos vinp_pos vinn_pos outp_pos outn_pos atp_pos atn_pos
+ clk_s_pos clk_pos rst_n_pos mode_pos start_pos
+ ts3 ts2 ts1 ts0 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 th_top
xloadpos vdda 0 vcm_pos outp_pos outn_pos sar sarb sare sarrst sarrstb sarload

* Tester: pad, package and tester input, off chip
ctppos atp_pos 0 10p
ctnpos atn_pos 0 10p

* Boost capacitors: a start for the operating point only
.nodeset v(xpos.xana.xswp.bt)=3.1 v(xpos.xana.xswn.bt)=3.1 v(xpos.xana.xswp.g)=3.1
+ v(xpos.xana.xswn.g)=3.1
* phasegen's stack nodes between two off PMOS rest on leakage, and gmin stepping ran into NaN
* from them in some states and corners. This nodeset is a start only, as the one above.
.nodeset v(xpos.xana.xphase.e1)=1 v(xpos.xana.xphase.e2)=1 v(xpos.xana.xphase.h1)=1
+ v(xpos.xana.xphase.h2)=1 v(xpos.xana.xphase.o1)=1 v(xpos.xana.xphase.o2)=1
+ v(xpos.xana.xphase.o3)=1 v(xpos.xana.xphase.q1)=1 v(xpos.xana.xphase.q2)=1

* ----------------------------------------------------------------------------
* Level -FS
* ----------------------------------------------------------------------------
* The level is applied during the reset, before the measurement starts.
vcmneg   vcmsrc_neg 0 1.2
rcmneg   vcmsrc_neg vcm_neg 50
vspneg   vsp_neg 0 pwl(0 1.2 0.3u 1.2 0.301u 0.75)
vsnneg   vsn_neg 0 pwl(0 1.2 0.3u 1.2 0.301u 1.65)
rspneg   vsp_neg vinp_neg 200
rsnneg   vsn_neg vinn_neg 200
xdrv_trk_neg trk_neg xpos.trk_n vddd 0 sg13g2_inv_2
xdrv_rst_neg rst_neg xpos.rst_l vddd 0 sg13g2_buf_2
xdrv_tmx_neg tmx_neg xpos.tmx_l vddd 0 sg13g2_buf_2

xneg vdda 0 vddd vcm_neg vinp_neg vinn_neg outp_neg outn_neg atp_neg atn_neg
+ trk_neg rst_neg tmx_neg th_analog
xloadneg vdda 0 vcm_neg outp_neg outn_neg sar sarb sare sarrst sarrstb sarload

* Tester: pad, package and tester input, off chip
ctpneg atp_neg 0 10p
ctnneg atn_neg 0 10p

* Boost capacitors: a start for the operating point only
.nodeset v(xneg.xswp.bt)=3.1 v(xneg.xswn.bt)=3.1 v(xneg.xswp.g)=3.1 v(xneg.xswn.g)=3.1
* phasegen's stack nodes between two off PMOS rest on leakage, and gmin stepping ran into NaN
* from them in some states and corners. This nodeset is a start only, as the one above.
.nodeset v(xneg.xphase.e1)=1 v(xneg.xphase.e2)=1 v(xneg.xphase.h1)=1
+ v(xneg.xphase.h2)=1 v(xneg.xphase.o1)=1 v(xneg.xphase.o2)=1
+ v(xneg.xphase.o3)=1 v(xneg.xphase.q1)=1 v(xneg.xphase.q2)=1

.control
save v(vdda) v(vsp_pos) v(vsn_pos) v(vsp_neg) v(vsn_neg) v(atp_pos) v(atn_pos) v(atp_neg) v(atn_neg)
+ v(xpos.xana.p1) v(xpos.xana.p1e) v(xpos.xana.p2) v(xneg.p1) v(xneg.p1e) v(xneg.p2)
* Edges and breakpoints set the step; 10 ns bounds it between them
tran 2n 14.3u 0 10n
rusage all
let p1_pos = v(xpos.xana.p1)
let p1e_pos = v(xpos.xana.p1e)
let p2_pos = v(xpos.xana.p2)
let p1_neg = v(xneg.p1)
let p1e_neg = v(xneg.p1e)
let p2_neg = v(xneg.p2)
let half = v(vdda)[0]/2
echo "level_v,ts_s,th_s,error_v" > tand_reads.csv
let preset_worst = 0
let p2_exit_worst = 0

foreach level pos neg
  let vin = v(vsp_$level) - v(vsn_$level)
  let vtest = v(atp_$level) - v(atn_$level)

  * phases of the measurement, after the reset that starts at the operating point
  meas tran track_start when p1_$level=$&half rise=1
  meas tran sample_time when p1e_$level=$&half fall=1 td=$&track_start
  meas tran track_end when p1_$level=$&half fall=1 td=$&track_start
  meas tran hold_start when p2_$level=$&half rise=1 td=$&track_start
  meas tran hold_end when p2_$level=$&half fall=1 td=$&hold_start
  let ts_ns = (track_end - track_start)*1e9
  let th_us = (hold_end - hold_start)*1e6
  print ts_ns th_us

  * hold phase in the last reset cycle, where trk is already high and rst not yet low
  let p2_abs = abs(p2_$level)
  let exit_from = track_start - 90e-9
  meas tran p2_exit max p2_abs from=$&exit_from to=$&track_start
  if p2_exit gt p2_exit_worst
    let p2_exit_worst = p2_exit
  end

  * tester pins at the start of hold, preset to vcm through the mux
  meas tran atp_start find v(atp_$level) at=$&sample_time
  meas tran atn_start find v(atn_$level) at=$&sample_time
  let preset = abs(atp_start - 1.2)
  if abs(atn_start - 1.2) gt preset
    let preset = abs(atn_start - 1.2)
  end
  if preset gt preset_worst
    let preset_worst = preset
  end

  * held errors
  meas tran sampled find vin at=$&sample_time
  let read1 = sample_time + 0.8e-6
  let read2 = sample_time + 3.2e-6
  let read3 = sample_time + 12.8e-6
  meas tran held1 find vtest at=$&read1
  meas tran held2 find vtest at=$&read2
  meas tran held3 find vtest at=$&read3
  let error1 = held1 - sampled
  let error2 = held2 - sampled
  let error3 = held3 - sampled
  echo "$&sampled,1e-7,8e-7,$&error1" >> tand_reads.csv
  echo "$&sampled,1e-7,3.2e-6,$&error2" >> tand_reads.csv
  echo "$&sampled,1e-7,1.28e-5,$&error3" >> tand_reads.csv
end

let preset_mv = preset_worst*1e3
let p2_exit_mv = p2_exit_worst*1e3
print preset_mv p2_exit_mv
.endc
.end
