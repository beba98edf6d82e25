* noise: .noise estimate of the held differential output, track and hold linearised

* =============================================================================
* noise.sp    .noise estimate of the held differential output
* =============================================================================

.include ../spice/th_analog.spice
.include sarload.inc
.include da_noise.inc

* ngspice has no periodic noise analysis. Each phase is linearised at its own operating point
* and its output noise integrated over the whole band, so the figures are an estimate. KLU
* returns wrong .noise results, so the sparse solver is named here.
.option sparse

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The two copies share only ideal sources, so neither sees the other's noise.
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vtrkhi trk_on 0 {vddd}

* ----------------------------------------------------------------------------
* Track: switches on, Cs across the input
* ----------------------------------------------------------------------------
vcmtrk  vcmsrc_trk 0 1.2
rcmtrk  vcmsrc_trk vcm_trk 50
vsptrk  vsp_trk 0 dc 1.2 ac 1
vsntrk  vsn_trk 0 1.2
rsptrk  vsp_trk vinp_trk 200
rsntrk  vsn_trk vinn_trk 200
rtrktrk trk_on  trk_trk 50
rrsttrk rst_trk 0 50
rtmxtrk tmx_trk 0 50

xtrack vdda 0 vddd vcm_trk vinp_trk vinn_trk outp_trk outn_trk atp_trk atn_trk
+ trk_trk rst_trk tmx_trk th_analog

* SAR in its reset state, as through every track
vsartrk    sar_trk      0 0
vsarbtrk   sarb_trk     0 {vdd}
vsaretrk   sare_trk     0 0
vsarrtrk   sarrst_trk   0 {vdd}
vsarrbtrk  sarrstb_trk  0 0
xloadtrack vdda 0 vcm_trk outp_trk outn_trk sar_trk sarb_trk sare_trk sarrst_trk sarrstb_trk sarload

ctptrk atp_trk 0 10p
ctntrk atn_trk 0 10p

* Boost capacitor start, as in the whole-circuit benches
.nodeset v(xtrack.xswp.bt)=3.1 v(xtrack.xswn.bt)=3.1 v(xtrack.xswp.g)=3.1 v(xtrack.xswn.g)=3.1
* phasegen's stack nodes between two off PMOS rest on leakage, and gmin stepping ran into NaN
* from them in some states and corners. This nodeset is a start only, as the one above.
.nodeset v(xtrack.xphase.e1)=1 v(xtrack.xphase.e2)=1 v(xtrack.xphase.h1)=1
+ v(xtrack.xphase.h2)=1 v(xtrack.xphase.o1)=1 v(xtrack.xphase.o2)=1
+ v(xtrack.xphase.o3)=1 v(xtrack.xphase.q1)=1 v(xtrack.xphase.q2)=1

* Differential voltage across both Cs, bottom plate to top plate
etrkp  cs_mid  0      xtrack.bpp  xtrack.sump 1
etrkn  cs_diff cs_mid xtrack.sumn xtrack.bpn  1

* ----------------------------------------------------------------------------
* Hold: flip-around with the SAR load
* ----------------------------------------------------------------------------
vcmhld  vcmsrc_hld 0 1.2
rcmhld  vcmsrc_hld vcm_hld 50
vsphld  vsp_hld 0 dc 1.2 ac 1
vsnhld  vsn_hld 0 1.2
rsphld  vsp_hld vinp_hld 200
rsnhld  vsn_hld vinn_hld 200
rtrkhld trk_hld 0 50
rrsthld rst_hld 0 50
rtmxhld tmx_hld 0 50

xhold vdda 0 vddd vcm_hld vinp_hld vinn_hld outp_hld outn_hld atp_hld atn_hld
+ trk_hld rst_hld tmx_hld th_analog
* phasegen's stack nodes between two off PMOS rest on leakage, and gmin stepping ran into NaN
* from them in some states and corners. The nodeset is a start only.
.nodeset v(xhold.xphase.e1)=1 v(xhold.xphase.e2)=1 v(xhold.xphase.h1)=1
+ v(xhold.xphase.h2)=1 v(xhold.xphase.o1)=1 v(xhold.xphase.o2)=1
+ v(xhold.xphase.o3)=1 v(xhold.xphase.q1)=1 v(xhold.xphase.q2)=1

* SAR sampling, as before its switch opens at 518 ns into hold
vsarhld    sar_hld      0 {vdd}
vsarbhld   sarb_hld     0 0
vsarehld   sare_hld     0 {vdd}
vsarrhld   sarrst_hld   0 0
vsarrbhld  sarrstb_hld  0 {vdd}
xloadhold vdda 0 vcm_hld outp_hld outn_hld sar_hld sarb_hld sare_hld sarrst_hld sarrstb_hld sarload

ctphld atp_hld 0 10p
ctnhld atn_hld 0 10p

* Differential voltage across both SAR capacitors, top plate to bottom plate, which is what the
* SAR keeps when its switches open, its own switches' noise included. outp - outn itself is not
* used because its few tens of fF see the switches' noise unfiltered beyond 1 THz, which no
* sampler takes.
esarp  sar_mid  0       xloadhold.topp xloadhold.botp 1
esarn  sar_diff sar_mid xloadhold.botn xloadhold.topn 1

* Bench-only DC paths of the pm bench, open above 1 kHz. Each output feeds its own summing
* node, so Cs holds 0 V as after a mid-scale sample, and cmc follows the outputs' mean plus
* the refresh offset ncmref - vcm, which is set after the first operating point.
lholdp outp_hld xhold.sump 1g
lholdn outn_hld xhold.sumn 1g
rsensp outp_hld avg_hld    1g
rsensn outn_hld avg_hld    1g
voff   xhold.cmc avg_hld   0

.control
op
let offset = v(xhold.ncmref) - v(vcm_hld)
alter voff dc = $&offset
op

* Operating points that the estimate stands on
let op_cm_mv  = 1000 * ((v(outp_hld) + v(outn_hld)) / 2 - v(vcm_hld))
let gate_p_v  = v(xtrack.xswp.g) - v(vinp_trk)
let gate_n_v  = v(xtrack.xswn.g) - v(vinn_trk)
print op_cm_mv gate_p_v gate_n_v
set cm_mv = $&op_cm_mv
set gate_p = $&gate_p_v
set gate_n = $&gate_n_v

* Whole band: the hold's bench-only paths are open from 1 kHz, and above 100 GHz only the
* 55 mOhm series resistance of each cap_cmim is left, a flat 0.04 nV/rtHz that stores no charge.
noise v(cs_diff) vsptrk dec 20 1k 100g
set plot_track = $curplot
noise v(sar_diff) vsphld dec 20 1k 100g
set plot_hold = $curplot

let track_uv = 1e6 * {$plot_track}.onoise_total
let hold_uv  = 1e6 * {$plot_hold}.onoise_total
let total_uv = sqrt(track_uv^2 + hold_uv^2)

* The estimate counts only on the hold operating point within 20 mV of vcm, both bootstrapped
* switches on and a positive noise in both phases.
let ok = abs($cm_mv) lt 20 and $gate_p gt 1 and $gate_n gt 1 and track_uv gt 0 and hold_uv gt 0
echo Estimate from .noise of each phase at its operating point, not a periodic noise analysis
if ok
  print track_uv hold_uv total_uv
else
  echo track_uv = failed
  echo hold_uv = failed
  echo total_uv = failed
end
.endc
.end
