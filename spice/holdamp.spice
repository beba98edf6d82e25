* =============================================================================
* holdamp.spice    folded-cascode hold amplifier
* =============================================================================

.subckt holdamp vdda vss ibias inp inn outp outn cmc ncmref

* -----------------------------------------------------------------------------
* Bias from the 10 uA reference
* -----------------------------------------------------------------------------

* 10u/3u ng=2: 1 uA/sq, the density of every NMOS current source
xmnb0  ibc    ibias  vss    vss    sg13_hv_nmos w=10u  l=3u   ng=2
* 20u/1.5u ng=2: cascode replica at the density of the main cascodes
xmnc0  ibias  nc     ibc    vss    sg13_hv_nmos w=20u  l=1.5u ng=2

* NMOS mirror outputs are cascoded so that every sink sees the Vds of its
* reference, which keeps the refreshed output common mode near vcm.
* 10u/3u ng=2: 10 uA into the PMOS reference diode
xmnb1  pbc    ibias  vss    vss    sg13_hv_nmos w=10u  l=3u   ng=2
* 20u/1.5u ng=2: cascode replica
xmnc1  pb     nc     pbc    vss    sg13_hv_nmos w=20u  l=1.5u ng=2
* 10u/2u ng=2: PMOS reference at 1 uA/sq
xmpb0  pb     pb     vdda   vdda   sg13_hv_pmos w=10u  l=2u   ng=2

* 10u/3u ng=2: 10 uA into the PMOS cascode bias
xmnb2  pcc    ibias  vss    vss    sg13_hv_nmos w=10u  l=3u   ng=2
* 20u/1.5u ng=2: cascode replica
xmnc2  pc     nc     pcc    vss    sg13_hv_nmos w=20u  l=1.5u ng=2
* 2u/2u: high density, leaves about 0.4 V across the top sources
xmpb1  pc     pc     vdda   vdda   sg13_hv_pmos w=2u   l=2u   ng=1

* 10u/2u ng=2: 10 uA into the NMOS cascode bias
xmpb2  nc     pb     vdda   vdda   sg13_hv_pmos w=10u  l=2u   ng=2
* 2u/3u: high density, leaves 0.32 to 0.42 V across the sinks
xmnb3  nc     nc     vss    vss    sg13_hv_nmos w=2u   l=3u   ng=1

* The nc and pb branches feed each other through the cascodes and can rest
* at zero current. The start-up device lifts nc while ibias sits high with
* no sink current, and turns off once ibias falls below nc.
* 1u/1u: weak, off by about 0.3 V in operation
xmsu   vdda   ibias  nc     vss    sg13_hv_nmos w=1u   l=1u   ng=1

* 10u/2u ng=2: 10 uA into the CMFB refresh reference
xmpb3  ncmref pb     vdda   vdda   sg13_hv_pmos w=10u  l=2u   ng=2
* 10u/3u ng=2: replica of the cmc-driven sinks at nominal current
xmnb4  ncc    ncmref vss    vss    sg13_hv_nmos w=10u  l=3u   ng=2
* 20u/1.5u ng=2: cascode replica
xmnc4  ncmref nc     ncc    vss    sg13_hv_nmos w=20u  l=1.5u ng=2

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------

* Every mirror output keeps the 5u fingers of its reference. With 10u fingers
* the narrow-width shift of the threshold moved the tail and sink currents by
* a few uA, which put the held output common mode 5 mV below vcm.
* 240u/2u ng=48: 240 uA tail at 1 uA/sq, the most that the 350 uA budget leaves,
* 1.0 V across it at ss_cold and 3.0 V
xmp0   tail   pb     vdda   vdda   sg13_hv_pmos w=240u l=2u   ng=48
* The held output moves by every leak current times 1/(gm beta), so the pair
* is sized for the largest gm beta per uA. Past 240u the gate capacitance on
* the summing node takes back more beta than the width gives gm, and the
* shortest channel gives the most gm for the least gate area.
* 240u/0.4u ng=24: 120 uA each, 1/(gm beta) 1.06 kOhm at ss_hot against 2.39
xmp1p  foldp  inp    tail   tail   sg13_hv_pmos w=240u l=0.4u ng=24
xmp1n  foldn  inn    tail   tail   sg13_hv_pmos w=240u l=0.4u ng=24

* -----------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* -----------------------------------------------------------------------------

* 70u/3u ng=14: 70 uA fixed part of the 150 uA sink, long for output resistance
xmn1p  foldp  ibias  vss    vss    sg13_hv_nmos w=70u  l=3u   ng=14
xmn1n  foldn  ibias  vss    vss    sg13_hv_nmos w=70u  l=3u   ng=14
* 80u/3u ng=16: 80 uA part under common-mode control, an even finger count
* beside the fixed part for the interdigitated row
xmn2p  foldp  cmc    vss    vss    sg13_hv_nmos w=80u  l=3u   ng=16
xmn2n  foldn  cmc    vss    vss    sg13_hv_nmos w=80u  l=3u   ng=16
* 60u/1.5u ng=6: 30 uA, long enough for 74 dB with 0.75 V out at ss_hot
xmn3p  outp   nc     foldp  vss    sg13_hv_nmos w=60u  l=1.5u ng=6
xmn3n  outn   nc     foldn  vss    sg13_hv_nmos w=60u  l=1.5u ng=6

* -----------------------------------------------------------------------------
* PMOS sources and cascodes
* -----------------------------------------------------------------------------

* 30u/2u ng=6: 30 uA output branch at 1 uA/sq
xmp2p  srcp   pb     vdda   vdda   sg13_hv_pmos w=30u  l=2u   ng=6
xmp2n  srcn   pb     vdda   vdda   sg13_hv_pmos w=30u  l=2u   ng=6
* 40u/1u ng=4: 30 uA, low Vdsat for the 1.65 V output at vdda 3.0 V
xmp3p  outp   pc     srcp   vdda   sg13_hv_pmos w=40u  l=1u   ng=4
xmp3n  outn   pc     srcn   vdda   sg13_hv_pmos w=40u  l=1u   ng=4

.ends holdamp
