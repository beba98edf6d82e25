* =============================================================================
* hold.inc    flip-around hold of full-scale DC, blocks at top level
* =============================================================================

.include sarload.inc
.include da_hold.inc

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdda   vdda   0 {vdd}
vddd   vddd   0 {vddd}
vcmsrc vcmsrc 0 1.2
rcm    vcmsrc vcm 50

* ----------------------------------------------------------------------------
* Input, +FS and -FS in turn
* ----------------------------------------------------------------------------
* Hold k starts at k us. Its level is set 10 ns into the track before it, so hold 1 is +FS,
* hold 2 is -FS and so on. The input rests on vcm at the operating point, the mean of the
* sequence, so the slow absorption branches start near their periodic state.
vsp vsp 0 pwl(0 1.2 10n 1.2 11n 1.65 1.56u 1.65 1.561u 0.75 2.56u 0.75 2.561u 1.65
+ 3.56u 1.65 3.561u 0.75 4.56u 0.75 4.561u 1.65 5.56u 1.65 5.561u 0.75
+ 6.56u 0.75 6.561u 1.65 7.56u 1.65 7.561u 0.75)
vsn vsn 0 pwl(0 1.2 10n 1.2 11n 0.75 1.56u 0.75 1.561u 1.65 2.56u 1.65 2.561u 0.75
+ 3.56u 0.75 3.561u 1.65 4.56u 1.65 4.561u 0.75 5.56u 0.75 5.561u 1.65
+ 6.56u 1.65 6.561u 0.75 7.56u 0.75 7.561u 1.65)
rsp vsp vinp 200
rsn vsn vinn 200

* ----------------------------------------------------------------------------
* Bench clock
* ----------------------------------------------------------------------------
* trk is high (track) from the start and falls at every whole microsecond for a 550 ns hold.
vtrk trk_src 0 pulse({vddd} 0 1u 1n 1n 549n 1u)
rtrk trk_src trk 50
rrst rst 0 50
rtmx tmx 0 50

* ----------------------------------------------------------------------------
* Blocks, wired as in th_analog
* ----------------------------------------------------------------------------
xrail  vdda 0 vcm rail gaterail
xphase vdda vddd 0 rail trk rst tmx p1 p1b p1e p1eb p2 p2b prst prstb prstb_sum ptm ptmb po pob
+ phasegen
xswp   vdda 0 vinp bpp p1 p1b bootswitch
xswn   vdda 0 vinn bpn p1 p1b bootswitch
xarr   vdda 0 vcm bpp bpn sump sumn outp outn po pob p1eb p2 p2b prstb prstb_sum caparray
xamp   vdda 0 ibias sump sumn outp outn cmc ncmref holdamp
xcmfb  vdda 0 vcm outp outn cmc po pob p2 p2b ncmref cmfb
xbias  vdda 0 ibias bias

* Routes between the blocks, the estimates of th_analog
xwire_bpp  bpp   0 cparasitic c=30f
xwire_bpn  bpn   0 cparasitic c=30f
xwire_outp outp  0 cparasitic c=40f
xwire_outn outn  0 cparasitic c=40f
xwire_vcm  vcm   0 cparasitic c=40f
xwire_p1   p1    0 cparasitic c=40f
xwire_p1b  p1b   0 cparasitic c=40f
xwire_p1e  p1e   0 cparasitic c=20f
xwire_p1eb p1eb  0 cparasitic c=20f
xwire_po   po    0 cparasitic c=30f
xwire_pob  pob   0 cparasitic c=30f
xwire_p2   p2    0 cparasitic c=30f
xwire_p2b  p2b   0 cparasitic c=30f

* Junctions of the switched wells, the estimates of th_analog
xwell_arrp xarr.wellp  0 cparasitic c=45f
xwell_arrn xarr.welln  0 cparasitic c=45f
xwell_cmp  xcmfb.wellp 0 cparasitic c=30f
xwell_cmn  xcmfb.welln 0 cparasitic c=30f

* ----------------------------------------------------------------------------
* Operating-point start
* ----------------------------------------------------------------------------
* In track the boost capacitor's top plate reaches only gates and reverse junctions, so its DC
* level rests on leakage. The nodeset starts it where the whole-circuit benches do, and is a
* start only (the same operating point is found without it at ss_cold).
.nodeset v(xswp.bt)=3.1 v(xswn.bt)=3.1 v(xswp.g)=3.1 v(xswn.g)=3.1
* phasegen's stack nodes between two off PMOS rest on leakage, and gmin stepping ran into NaN
* from them in some states and corners. This nodeset is a start only, as the one above.
.nodeset v(xphase.e1)=1 v(xphase.e2)=1 v(xphase.h1)=1
+ v(xphase.h2)=1 v(xphase.o1)=1 v(xphase.o2)=1
+ v(xphase.o3)=1 v(xphase.q1)=1 v(xphase.q2)=1

* ----------------------------------------------------------------------------
* SAR load
* ----------------------------------------------------------------------------
* Bottom plates open at 518 ns into hold, input switches at 520 ns, reset from 530 ns.
xload vdda 0 vcm outp outn sar sarb sare sarrst sarrstb sarload
vsar   sar_src     0 pulse(0 {vdd} 1.003u 1n 1n 516n 1u)
vsarb  sarb_src    0 pulse({vdd} 0 1.003u 1n 1n 516n 1u)
vsare  sare_src    0 pulse(0 {vdd} 1.003u 1n 1n 514n 1u)
vsarr  sarrst_src  0 pulse({vdd} 0 0.999u 1n 1n 529n 1u)
vsarrb sarrstb_src 0 pulse(0 {vdd} 0.999u 1n 1n 529n 1u)
rsar   sar_src     sar     50
rsarb  sarb_src    sarb    50
rsare  sare_src    sare    50
rsarr  sarrst_src  sarrst  50
rsarrb sarrstb_src sarrstb 50

* ----------------------------------------------------------------------------
* Reads
* ----------------------------------------------------------------------------
* The first four holds bring the circuit to its periodic state, and holds 5 to 8 are read.
.control
save v(outp) v(outn) v(vsp) v(vsn)
tran 2n 8.6u
let vin  = v(vsp) - v(vsn)
let vout = v(outp) - v(outn)

let worst_pos = 0
let worst_neg = 0
let k = 1
while k lt 9
  let tsample = k*1e-6
  let tread = tsample + 500e-9
  meas tran sampled find vin at=$&tsample
  meas tran held find vout at=$&tread
  let held_error = abs(held - sampled)
  let hold_mv = held_error*1e3
  echo hold $&k error $&hold_mv mV
  if k gt 4
    if sampled gt 0
      if held_error gt worst_pos
        let worst_pos = held_error
      end
    else
      if held_error gt worst_neg
        let worst_neg = held_error
      end
    end
  end
  let k = k + 1
end

let err_pos_mv = worst_pos*1e3
let err_neg_mv = worst_neg*1e3
let err_mv = err_pos_mv
if err_neg_mv gt err_mv
  let err_mv = err_neg_mv
end
print err_mv err_pos_mv err_neg_mv
.endc
