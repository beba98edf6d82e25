* model_hold: held error, droop and settling of th_analog in the tan d sequence, branches settled

* =============================================================================
* model_hold.sp    static and settling parameters for the model
* =============================================================================

* The absorption branches are in place but start settled: the operating point tracks the
* level, and the flip-around keeps each capacitor's voltage, so the held error is the
* amplifier's static error and droop alone. The model carries the absorption as state of its
* own.
.include ../spice/th_analog.spice
.include sarload.inc
.include da_model_hold.inc

* ----------------------------------------------------------------------------
* Supplies and shared sources
* ----------------------------------------------------------------------------
* A first 1 us hold recharges the boost capacitors, as the reset does before the tan d bench's
* track, since their level at the operating point rests on leakage. Then follow 100 ns of
* track and a 13 us hold, with tmx asserted throughout.
vdda    vdda    0 {vdd}
vddd    vddd    0 {vddd}
vrstsrc rst_src 0 0
vtrksrc trk_src 0 pwl(0 {vddd} 0.3u {vddd} 0.301u 0 1.3u 0 1.301u {vddd} 1.4u {vddd} 1.401u 0)
vtmxsrc tmx_src 0 {vddd}

* SAR sampling throughout
vsar   sar    0 {vdd}
vsarb  sarb   0 0
vsare  sare   0 {vdd}
vsarr  sarrst 0 0
vsarrb sarrstb 0 {vdd}

* ----------------------------------------------------------------------------
* Level +FS
* ----------------------------------------------------------------------------
vcmpos   vcmsrc_pos 0 1.2
rcmpos   vcmsrc_pos vcm_pos 50
vsppos   vsp_pos 0 1.65
vsnpos   vsn_pos 0 0.75
rsppos   vsp_pos vinp_pos 200
rsnpos   vsn_pos vinn_pos 200
rrstpos  rst_src rst_pos 50
rtrkpos  trk_src trk_pos 50
rtmxpos  tmx_src tmx_pos 50

xpos vdda 0 vddd vcm_pos vinp_pos vinn_pos outp_pos outn_pos atp_pos atn_pos
+ trk_pos rst_pos tmx_pos th_analog
xloadpos vdda 0 vcm_pos outp_pos outn_pos sar sarb sare sarrst sarrstb sarload
ctppos atp_pos 0 10p
ctnpos atn_pos 0 10p

.nodeset v(xpos.xswp.bt)=3.1 v(xpos.xswn.bt)=3.1 v(xpos.xswp.g)=3.1 v(xpos.xswn.g)=3.1
* phasegen's stack nodes between two off PMOS rest on leakage, and gmin stepping ran into NaN
* from them in some states and corners. This nodeset is a start only, as the one above.
.nodeset v(xpos.xphase.e1)=1 v(xpos.xphase.e2)=1 v(xpos.xphase.h1)=1
+ v(xpos.xphase.h2)=1 v(xpos.xphase.o1)=1 v(xpos.xphase.o2)=1
+ v(xpos.xphase.o3)=1 v(xpos.xphase.q1)=1 v(xpos.xphase.q2)=1

* ----------------------------------------------------------------------------
* Level -FS
* ----------------------------------------------------------------------------
vcmneg   vcmsrc_neg 0 1.2
rcmneg   vcmsrc_neg vcm_neg 50
vspneg   vsp_neg 0 0.75
vsnneg   vsn_neg 0 1.65
rspneg   vsp_neg vinp_neg 200
rsnneg   vsn_neg vinn_neg 200
rrstneg  rst_src rst_neg 50
rtrkneg  trk_src trk_neg 50
rtmxneg  tmx_src tmx_neg 50

xneg vdda 0 vddd vcm_neg vinp_neg vinn_neg outp_neg outn_neg atp_neg atn_neg
+ trk_neg rst_neg tmx_neg th_analog
xloadneg vdda 0 vcm_neg outp_neg outn_neg sar sarb sare sarrst sarrstb sarload
ctpneg atp_neg 0 10p
ctnneg atn_neg 0 10p

.nodeset v(xneg.xswp.bt)=3.1 v(xneg.xswn.bt)=3.1 v(xneg.xswp.g)=3.1 v(xneg.xswn.g)=3.1
* phasegen's stack nodes between two off PMOS rest on leakage, and gmin stepping ran into NaN
* from them in some states and corners. This nodeset is a start only, as the one above.
.nodeset v(xneg.xphase.e1)=1 v(xneg.xphase.e2)=1 v(xneg.xphase.h1)=1
+ v(xneg.xphase.h2)=1 v(xneg.xphase.o1)=1 v(xneg.xphase.o2)=1
+ v(xneg.xphase.o3)=1 v(xneg.xphase.q1)=1 v(xneg.xphase.q2)=1

.control
save v(vdda) v(vsp_pos) v(vsn_pos) v(vsp_neg) v(vsn_neg) v(atp_pos) v(atn_pos) v(atp_neg) v(atn_neg)
+ v(outp_pos) v(outn_pos) v(outp_neg) v(outn_neg) v(xpos.p1) v(xpos.p1e) v(xpos.p2)
+ v(xneg.p1) v(xneg.p1e) v(xneg.p2)
tran 2n 14.3u
let half = v(vdda)[0]/2
let p1_pos = v(xpos.p1)
let p1_neg = v(xneg.p1)
let p1e_pos = v(xpos.p1e)
let p2_pos = v(xpos.p2)
let p1e_neg = v(xneg.p1e)
let p2_neg = v(xneg.p2)

foreach level pos neg
  let vin = v(vsp_$level) - v(vsn_$level)
  let vtest = v(atp_$level) - v(atn_$level)
  let vout = v(outp_$level) - v(outn_$level)

  * second track, sampling instant and start of the flip
  meas tran track_start when p1_$level=$&half rise=1
  meas tran sample_time when p1e_$level=$&half fall=1 td=$&track_start
  meas tran flip_time when p2_$level=$&half rise=1 td=$&sample_time

  * held errors at the tester pins
  meas tran sampled find vin at=$&sample_time
  let read1 = sample_time + 0.8e-6
  let read2 = sample_time + 3.2e-6
  let read3 = sample_time + 12.8e-6
  meas tran held1 find vtest at=$&read1
  meas tran held2 find vtest at=$&read2
  meas tran held3 find vtest at=$&read3
  let err1_$level = held1 - sampled
  let err2_$level = held2 - sampled
  let err3_$level = held3 - sampled

  * step of the amplifier's output off the vcm preset, as a rising step
  let sign = sampled/abs(sampled)
  meas tran final find vout at=$&read1
  let rise = vout*sign
  let size = final*sign
  let at20 = 0.2*size
  let at60 = 0.6*size
  let at1pct = 0.99*size
  let at01pct = 0.999*size
  meas tran t20 when rise=$&at20 rise=1 td=$&flip_time
  meas tran t60 when rise=$&at60 rise=1 td=$&flip_time
  meas tran t1pct when rise=$&at1pct rise=1 td=$&flip_time
  meas tran t01pct when rise=$&at01pct rise=1 td=$&flip_time
  let slew_$level = 0.4*size/(t60 - t20)
  let tau_$level = (t01pct - t1pct)/ln(10)
  let flip_$level = flip_time - sample_time
end

print err1_pos err2_pos err3_pos err1_neg err2_neg err3_neg
print slew_pos slew_neg tau_pos tau_neg flip_pos flip_neg
.endc
.end
