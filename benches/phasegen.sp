phasegen testbench
* =============================================================================
* phasegen.sp    phase timing, gaps and edges into gate loads
* =============================================================================

.include ../spice/phasegen.spice
.include ../spice/gaterail.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vsup   vdda    0     {vdd}
vlog   vddd    0     {vddd}
vref   vcmsrc  0     1.2
rcm    vcmsrc  vcm   50

* -----------------------------------------------------------------------------
* Logic drivers
* -----------------------------------------------------------------------------

* Four tracks of 450 ns, the third cut short by a reset. A second reset starts in the third
* hold and ends 100 ns into the fourth track, as the sequencer leaves its test-mode reset.
vtrk   trk_s   0     pulse(0 {vddd} 50n 1n 1n 449n 1u)
vrst   rst_s   0     pwl(0 0 2.2u 0 2.201u {vddd} 2.4u {vddd} 2.401u 0
+                        2.7u 0 2.701u {vddd} 3.15u {vddd} 3.151u 0)
vtmx   tmx_s   0     pulse(0 {vddd} 0.3u 1n 1n 1.399u 10u)
rtrk   trk_s   trk_b 50
rrst   rst_s   rst_b 50
rtmx   tmx_s   tmx_b 50
xbtrk  trk     trk_b vddd  0  sg13g2_buf_2
xbrst  rst     rst_b vddd  0  sg13g2_buf_2
xbtmx  tmx     tmx_b vddd  0  sg13g2_buf_2

* -----------------------------------------------------------------------------
* Device under test and switch-gate loads
* -----------------------------------------------------------------------------

xrail  vdda 0 vcm rail gaterail
xdut   vdda vddd 0 rail trk rst tmx p1 p1b p1e p1eb p2 p2b prst prstb prstb_sum ptm ptmb po pob
+ phasegen

cl1    p1      0     0.5p
cl2    p1b     0     0.5p
cl3    p1e     0     0.5p
cl5    p2      0     0.5p
cl6    p2b     0     0.5p
cl7    prst    0     0.5p
cl8    prstb   0     0.5p
cl9    ptm     0     0.5p
cl10   ptmb    0     0.5p
cl11   po      0     0.5p
cl12   pob     0     0.5p

* The outputs on the rail get caparray's own gates, since the rail's dip follows their charge.
* One top-plate switch sees its summing node step from vcm to vcm + 0.34 V with p2, the start
* of hold, and its current is read in vsum.
xmtp   sum     p1eb  vcm   vcm   sg13_hv_pmos w=20u l=0.45u ng=4
xmtn   vcm     p1eb  vcm   vcm   sg13_hv_pmos w=20u l=0.45u ng=4
cw4    p1eb    0     20f
xmztp  vcm     prstb_sum vcm vcm sg13_hv_pmos w=4u  l=0.45u
xmztn  vcm     prstb_sum vcm vcm sg13_hv_pmos w=4u  l=0.45u
bsum   sum_s   0     v = v(vcm) + 0.34 * v(p2) / {vdd}
vsum   sum_s   sum   0

* -----------------------------------------------------------------------------
* Analysis and figures
* -----------------------------------------------------------------------------

.control
tran 0.2n 3.7u

let half = v(vdda)[0] / 2
let low  = v(vdda)[0] * 0.1
let high = v(vdda)[0] * 0.9

* The top-plate PMOS has its source and n-well on vcm, so it conducts only while p1eb is below
* vcm - |Vtp|. 0.7 V takes the smallest |Vtp| of the corners (0.5 V at ff_hot), the latest
* opening and the earliest closing.
let vtp_edge = 0.7

* Sampling edge of the second track and the following return to track
meas tran t_p1eb_rise when v(p1eb)=$&vtp_edge rise=1 td=1.2u
meas tran t_p1_fall   when v(p1)=$&half     fall=1 td=1.2u
meas tran t_po_fall   when v(po)=$&half     fall=1 td=1.2u
meas tran t_p2_rise   when v(p2)=$&half     rise=1 td=1.2u
meas tran t_p2_fall   when v(p2)=$&half     fall=1 td=1.2u
meas tran t_p1_rise   when v(p1)=$&half     rise=1 td=1.6u
meas tran t_po_rise   when v(po)=$&half     rise=1 td=1.6u
meas tran t_p1eb_fall when v(p1eb)=$&vtp_edge fall=1 td=1.6u
let lead_p1e_ns = 1e9 * (t_p1_fall - t_p1eb_rise)
let gap_12_ns   = 1e9 * (t_p2_rise - t_p1_fall)
let gap_o2_ns   = 1e9 * (t_p2_rise - t_po_fall)
let gap_21_ns   = 1e9 * (t_p1_rise - t_p2_fall)
let gap_2o_ns   = 1e9 * (t_po_rise - t_p2_fall)
let gap_2e_ns   = 1e9 * (t_p1eb_fall - t_p2_fall)
print lead_p1e_ns gap_12_ns gap_o2_ns gap_21_ns gap_2o_ns gap_2e_ns

* Reset entered from hold: p2 falls before po rises
meas tran t_p2_rst_fall when v(p2)=$&half fall=1 td=2.69u
meas tran t_po_rst_rise when v(po)=$&half rise=1 td=2.69u
let gap_2o_reset_ns = 1e9 * (t_po_rst_rise - t_p2_rst_fall)
print gap_2o_reset_ns

let gap_min_ns = gap_12_ns
let gap_max_ns = gap_12_ns
foreach gap gap_o2_ns gap_21_ns gap_2o_ns gap_2e_ns gap_2o_reset_ns
  if $gap lt gap_min_ns
    let gap_min_ns = $gap
  end
  if $gap gt gap_max_ns
    let gap_max_ns = $gap
  end
end
print gap_min_ns gap_max_ns

* Reset exit with trk high: po stays up from the reset into the track
meas tran po_exit_min_v min v(po) from=2.75u to=3.45u
print po_exit_min_v

* Slowest 10-90 % edge of any output, p1eb and prstb_sum against the rail
let rail_v = v(rail)[0]
let edge_max_ns = 0
foreach out p1 p1b p1e p1eb p2 p2b prst prstb prstb_sum ptm ptmb po pob
  let low = v(vdda)[0] * 0.1
  let high = v(vdda)[0] * 0.9
  if ('$out' eq 'p1eb') | ('$out' eq 'prstb_sum')
    let low = rail_v * 0.1
    let high = rail_v * 0.9
  end
  meas tran t_r trig v({$out}) val=$&low rise=1 td=0.2u targ v({$out}) val=$&high rise=1 td=0.2u
  meas tran t_f trig v({$out}) val=$&high fall=1 td=0.2u targ v({$out}) val=$&low fall=1 td=0.2u
  if 1e9 * t_r gt edge_max_ns
    let edge_max_ns = 1e9 * t_r
  end
  if 1e9 * t_f gt edge_max_ns
    let edge_max_ns = 1e9 * t_f
  end
end
print edge_max_ns

* Any time with the hold phase and a track phase both on: p1, po above half supply, or the
* top-plate PMOS conducting
let both = (v(p1) gt half) * (v(p2) gt half) + (v(po) gt half) * (v(p2) gt half)
let both = both + (v(p1eb) lt vtp_edge) * (v(p2) gt half)
let overlap = vecmax(both) gt 0
print overlap

* Reset in mid-track must hold the input switch and the flip open
meas tran rst_p1  max v(p1)  from=2.23u to=2.4u
meas tran rst_p1e max v(p1e) from=2.23u to=2.4u
meas tran rst_p2  max v(p2)  from=2.23u to=2.4u
let rst_max_v = rst_p1
if rst_p1e gt rst_max_v
  let rst_max_v = rst_p1e
end
if rst_p2 gt rst_max_v
  let rst_max_v = rst_p2
end
print rst_max_v

* Gate rail: its level, its dip at the sampling edge, and the top-plate switch held off with its
* summing node at vcm + 0.34 V through the second hold. The gate must stay at or above that
* node (gate_margin_mv at least 0). The switch's current is read once the step has passed, and
* holds its drain junction's forward current at 0.34 V too.
meas tran rail_pre_v find v(rail) at=1.45u
meas tran rail_min_v min v(rail) from=1.45u to=1.6u
let rail_dip_mv = 1e3 * (rail_pre_v - rail_min_v)
let margin = v(p1eb) - v(sum)
let t_from = t_p2_rise + 1n
let t_settled = t_p2_rise + 20n
let t_to = t_p2_fall - 1n
meas tran gate_margin_v min margin from=$&t_from to=$&t_to
meas tran switch_off_a max i(vsum) from=$&t_settled to=$&t_to
let gate_margin_mv = 1e3 * gate_margin_v
let switch_off_na = 1e9 * switch_off_a
print rail_v rail_dip_mv gate_margin_mv switch_off_na
echo "targets: gate_margin_mv at least 0, lead_p1e_ns at least 1"

* Quiescent supply current late in the first hold
meas tran idd_q avg i(vsup) from=0.8u to=1.0u
let idd_static_ua = -1e6 * idd_q
print idd_static_ua

* Spans of the device-voltage probe: conversion up to the mid-track reset, then both resets
* with the exit into track
let window_conversion = time lt 2.2e-6
let window_reset = time ge 2.2e-6
.endc

.include stress_phasegen.inc
.end
