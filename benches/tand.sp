* tand: test mode from the reset state, ts 100 ns, reads at th 0.8, 3.2 and 12.8 us, two levels

* =============================================================================
* tand.sp    test-mode held errors for the loss-tangent fit
* =============================================================================

.param vddd=1.2
.param lvl=0.9
.include th_bench.inc

* The sequencer resets for 4 cycles here. The operating point tracks a zero input, so both
* plates of every Cs sit on vcm and every absorption branch holds 0 V, which is the relaxed
* state that the product's 500 us reset reaches.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_short.vvp"]

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* The level is applied during the reset, before the measurement starts.
vsp vsp 0 pwl(0 1.2 0.3u 1.2 0.301u {1.2 + lvl/2})
vsn vsn 0 pwl(0 1.2 0.3u 1.2 0.301u {1.2 - lvl/2})

* ----------------------------------------------------------------------------
* Clocks and logic
* ----------------------------------------------------------------------------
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


vsar   sar_src    0 {vdd}
vsarb  sarb_src   0 0
vsarr  sarrst_src 0 0

.control
save v(atp) v(atn) v(vsp) v(vsn) v(vdda) v(xdut.xana.p1) v(xdut.xana.p1e) v(xdut.xana.p2)
echo "level_v,ts_s,th_s,error_v" > tand_reads.csv
let preset_worst = 0
let run = 0
while run < 2
  if run = 1
    alterparam lvl=-0.9
    reset
  end
  tran 2n 14.3u
  let half = v(vdda)[0]/2

  * sampling instant, and ts and th in analog time
  meas tran sample_time when v(xdut.xana.p1e)=$&half fall=2
  meas tran track_start when v(xdut.xana.p1)=$&half rise=1
  meas tran track_end when v(xdut.xana.p1)=$&half fall=2
  meas tran hold_start when v(xdut.xana.p2)=$&half rise=1
  meas tran hold_end when v(xdut.xana.p2)=$&half fall=1
  let ts_ns = (track_end - track_start)*1e9
  let th_us = (hold_end - hold_start)*1e6
  print ts_ns th_us

  * tester pins at the start of hold, preset to vcm through the mux
  meas tran atp_start find v(atp) at=$&sample_time
  meas tran atn_start find v(atn) at=$&sample_time
  let preset = abs(atp_start - 1.2)
  if abs(atn_start - 1.2) > preset
    let preset = abs(atn_start - 1.2)
  end
  if preset > preset_worst
    let preset_worst = preset
  end

  * held errors
  meas tran sampled find v(vsp,vsn) at=$&sample_time
  let read1 = sample_time + 0.8e-6
  let read2 = sample_time + 3.2e-6
  let read3 = sample_time + 12.8e-6
  meas tran held1 find v(atp,atn) at=$&read1
  meas tran held2 find v(atp,atn) at=$&read2
  meas tran held3 find v(atp,atn) at=$&read3
  let error1 = held1 - sampled
  let error2 = held2 - sampled
  let error3 = held3 - sampled
  echo "$&sampled,1e-7,8e-7,$&error1" >> tand_reads.csv
  echo "$&sampled,1e-7,3.2e-6,$&error2" >> tand_reads.csv
  echo "$&sampled,1e-7,1.28e-5,$&error3" >> tand_reads.csv
  let run = run + 1
end
let preset_mv = preset_worst*1e3
print preset_mv
.endc
.end
