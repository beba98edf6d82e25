* =============================================================================
* cmfb.spice    switched-capacitor common-mode feedback
* =============================================================================

.subckt cmfb vdda vss vcm outp outn cmc po pob p2 p2b ncmref

* -----------------------------------------------------------------------------
* Sense capacitors
* -----------------------------------------------------------------------------

* 2 x 12.85u square: 500 fF a side against 0.7 pF of cmc gates, divider 0.6
xccp1  cmc    sensp  cap_cmim w=12.85u l=12.85u
xccp2  cmc    sensp  cap_cmim w=12.85u l=12.85u
xccn1  cmc    sensn  cap_cmim w=12.85u l=12.85u
xccn2  cmc    sensn  cap_cmim w=12.85u l=12.85u

* -----------------------------------------------------------------------------
* Refresh in track and reset
* -----------------------------------------------------------------------------

* The capacitors are charged to vcm - ncmref while the outputs sit on vcm,
* so in hold cmc departs from the refresh level by the output common-mode
* error. po (p1 or prst) also holds cmc on its refresh level through the
* test-mode reset.
* 2u/0.45u: small charge on cmc, a 2 ns time constant is ample in track
xmrc   cmc    po     ncmref vss    sg13_hv_nmos w=2u   l=0.45u ng=1
* The sense plates follow the outputs in hold, so their refresh is a PMOS whose n-well is
* switched as the output reset's is: on vcm while po is high, on vdda in hold.
* 4u/0.45u: about 4.4 kOhm at ss_cold with its well on vcm, 2.2 ns on 0.5 pF
xmrsp  sensp  pob    vcm    wellp  sg13_hv_pmos w=4u   l=0.45u ng=1
xmrsn  sensn  pob    vcm    welln  sg13_hv_pmos w=4u   l=0.45u ng=1

* Well switches, as in caparray
* Neither the kit's MOS model nor Magic's extraction carries the n-well's junction to the
* substrate, so th_analog places an estimate on each well net.
* 2u/0.45u: about 8.6 kOhm at ss_cold near vcm, well within 50 mV of vcm 1.2 ns after po rises
xmwcp  wellp  pob    vcm    wellp  sg13_hv_pmos w=2u   l=0.45u ng=1
xmwcn  welln  pob    vcm    welln  sg13_hv_pmos w=2u   l=0.45u ng=1
* 2u/0.4u: about 2.8 kOhm at ss_cold, well within 50 mV of vdda 0.5 ns after po falls
xmwsp  wellp  po     vdda   vdda   sg13_hv_pmos w=2u   l=0.4u  ng=1
xmwsn  welln  po     vdda   vdda   sg13_hv_pmos w=2u   l=0.4u  ng=1

* -----------------------------------------------------------------------------
* Connection to the outputs in hold
* -----------------------------------------------------------------------------

* 4u/0.45u with 8u/0.4u: below 1.4 kOhm, pole above 200 MHz with 0.5 pF
xmhpn  sensp  p2     outp   vss    sg13_hv_nmos w=4u   l=0.45u ng=1
xmhpp  sensp  p2b    outp   vdda   sg13_hv_pmos w=8u   l=0.4u  ng=1
xmhnn  sensn  p2     outn   vss    sg13_hv_nmos w=4u   l=0.45u ng=1
xmhnp  sensn  p2b    outn   vdda   sg13_hv_pmos w=8u   l=0.4u  ng=1

.ends cmfb
