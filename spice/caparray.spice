* =============================================================================
* caparray.spice    sampling capacitors and their switches
* =============================================================================

.subckt caparray vdda vss vcm bpp bpn sump sumn outp outn po pob p1eb p2 p2b prstb prstb_sum

* -----------------------------------------------------------------------------
* Sampling capacitors, 4 x 250 fF a side
* -----------------------------------------------------------------------------

* 12.85u square: 248 fF area, about 250 fF with its perimeter
xcsp1  sump   bpp    cap_cmim w=12.85u l=12.85u
xcsp2  sump   bpp    cap_cmim w=12.85u l=12.85u
xcsp3  sump   bpp    cap_cmim w=12.85u l=12.85u
xcsp4  sump   bpp    cap_cmim w=12.85u l=12.85u
xcsn1  sumn   bpn    cap_cmim w=12.85u l=12.85u
xcsn2  sumn   bpn    cap_cmim w=12.85u l=12.85u
xcsn3  sumn   bpn    cap_cmim w=12.85u l=12.85u
xcsn4  sumn   bpn    cap_cmim w=12.85u l=12.85u

* -----------------------------------------------------------------------------
* Dummy ring around the 4 x 2 core
* -----------------------------------------------------------------------------

xcd1   vss    vss    cap_cmim w=12.85u l=12.85u
xcd2   vss    vss    cap_cmim w=12.85u l=12.85u
xcd3   vss    vss    cap_cmim w=12.85u l=12.85u
xcd4   vss    vss    cap_cmim w=12.85u l=12.85u
xcd5   vss    vss    cap_cmim w=12.85u l=12.85u
xcd6   vss    vss    cap_cmim w=12.85u l=12.85u
xcd7   vss    vss    cap_cmim w=12.85u l=12.85u
xcd8   vss    vss    cap_cmim w=12.85u l=12.85u
xcd9   vss    vss    cap_cmim w=12.85u l=12.85u
xcd10  vss    vss    cap_cmim w=12.85u l=12.85u
xcd11  vss    vss    cap_cmim w=12.85u l=12.85u
xcd12  vss    vss    cap_cmim w=12.85u l=12.85u
xcd13  vss    vss    cap_cmim w=12.85u l=12.85u
xcd14  vss    vss    cap_cmim w=12.85u l=12.85u
xcd15  vss    vss    cap_cmim w=12.85u l=12.85u
xcd16  vss    vss    cap_cmim w=12.85u l=12.85u

* -----------------------------------------------------------------------------
* Top plates to vcm
* -----------------------------------------------------------------------------

* Only PMOS touch the summing nodes, each with vcm as its far end and its
* n-well on vcm. A well on vdda leaves 6 MOhm at ss_cold through body effect.
* Their gates rise only to the gate rail, vcm + (vdda - vcm) / 4, because the summing nodes
* fall below vss in hold with both inputs at vdda (-1.32 V at ff_cold in the stress probe).
* 20u/0.45u ng=4: about 0.9 kOhm at ss_cold, 0.9 ns on 1 pF
xmtp   sump   p1eb   vcm    vcm    sg13_hv_pmos w=20u  l=0.45u ng=4
xmtn   sumn   p1eb   vcm    vcm    sg13_hv_pmos w=20u  l=0.45u ng=4

* -----------------------------------------------------------------------------
* Flip of the bottom plates onto the outputs
* -----------------------------------------------------------------------------

* 20u/0.45u with 40u/0.4u: below 280 Ohm over 0.75 to 1.65 V at ss_hot
xmfpn  bpp    p2     outp   vss    sg13_hv_nmos w=20u  l=0.45u ng=2
xmfpp  bpp    p2b    outp   vdda   sg13_hv_pmos w=40u  l=0.4u  ng=4
xmfnn  bpn    p2     outn   vss    sg13_hv_nmos w=20u  l=0.45u ng=2
xmfnp  bpn    p2b    outn   vdda   sg13_hv_pmos w=40u  l=0.4u  ng=4

* -----------------------------------------------------------------------------
* Output reset to vcm
* -----------------------------------------------------------------------------

* po is p1 or prst, so the outputs also rest on vcm through the test-mode reset. A PMOS, since
* an off NMOS here loads the held output with its radiation-induced leak. Its n-well (wellp,
* welln) is switched: on vcm while po is high, so the switch has no body effect, and on vdda in
* hold, so the drain junction stays reverse-biased while the output swings to vcm + 0.45 V.
* 60u/0.45u ng=12: about 310 Ohm at ss_cold, presets 10 pF behind 1 kOhm
xmrp   outp   pob    vcm    wellp  sg13_hv_pmos w=60u  l=0.45u ng=12
xmrn   outn   pob    vcm    welln  sg13_hv_pmos w=60u  l=0.45u ng=12

* Well switches
* Neither the kit's MOS model nor Magic's extraction carries the n-well's junction to the
* substrate, so th_analog places an estimate on each well net. The switch to vcm is a PMOS in
* the well it switches, gated by pob, so no N+ sits beside the output and its gate sees only
* vdda - vcm in hold.
* 2u/0.45u: about 8.6 kOhm at ss_cold near vcm, well within 50 mV of vcm 3 ns after po rises
xmwcp  wellp  pob    vcm    wellp  sg13_hv_pmos w=2u   l=0.45u ng=1
xmwcn  welln  pob    vcm    welln  sg13_hv_pmos w=2u   l=0.45u ng=1
* 2u/0.4u: about 2.8 kOhm at ss_cold, well within 50 mV of vdda 1 ns after po falls
xmwsp  wellp  po     vdda   vdda   sg13_hv_pmos w=2u   l=0.4u  ng=1
xmwsn  welln  po     vdda   vdda   sg13_hv_pmos w=2u   l=0.4u  ng=1

* -----------------------------------------------------------------------------
* Test-mode reset of both plates
* -----------------------------------------------------------------------------

* 4u/0.45u PMOS on the summing nodes, gated from the gate rail as the top-plate switches: about
* 4.6 kOhm at ss_cold, the reset lasts 500 us
xmztp  sump   prstb_sum vcm vcm    sg13_hv_pmos w=4u   l=0.45u ng=1
xmztn  sumn   prstb_sum vcm vcm    sg13_hv_pmos w=4u   l=0.45u ng=1
* The bottom plates reach vdda with an overrange input, so their PMOS has its n-well on vdda,
* which leaves it weak by body effect.
* 10u/0.45u ng=2: about 6.4 MOhm at ss_cold, 6.4 us on 1 pF against the 500 us reset
xmzbp  bpp    prstb  vcm    vdda   sg13_hv_pmos w=10u  l=0.45u ng=2
xmzbn  bpn    prstb  vcm    vdda   sg13_hv_pmos w=10u  l=0.45u ng=2

.ends caparray
