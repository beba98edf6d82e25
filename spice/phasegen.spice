* =============================================================================
* phasegen.spice    level shifters and non-overlapping switch phases
* =============================================================================

.subckt phasegen vdda vddd vss rail trk rst tmx p1 p1b p1e p1eb p2 p2b prst prstb prstb_sum ptm ptmb po
+ pob

* -----------------------------------------------------------------------------
* Level shifters
* -----------------------------------------------------------------------------

* The pull-downs see only vddd on their gates, so they are sized to beat the
* long, narrow PMOS loads by about 4x at ss_cold with vddd at 1.08 V.
xitrk  trk_n   trk   vddd  vss  sg13g2_inv_1
* 6u/0.45u: 4x the load current at 0.37 V overdrive
xmtrk1 trk_lb  trk   vss   vss  sg13_hv_nmos w=6u   l=0.45u
xmtrk2 trk_l   trk_n vss   vss  sg13_hv_nmos w=6u   l=0.45u
* 0.5u/2u: weak cross-coupled load
xmtrk3 trk_lb  trk_l  vdda vdda sg13_hv_pmos w=0.5u l=2u
xmtrk4 trk_l   trk_lb vdda vdda sg13_hv_pmos w=0.5u l=2u

xirst  rst_n   rst   vddd  vss  sg13g2_inv_1
* 6u/0.45u and 0.5u/2u: as for trk
xmrst1 rst_lb  rst   vss   vss  sg13_hv_nmos w=6u   l=0.45u
xmrst2 rst_l   rst_n vss   vss  sg13_hv_nmos w=6u   l=0.45u
xmrst3 rst_lb  rst_l  vdda vdda sg13_hv_pmos w=0.5u l=2u
xmrst4 rst_l   rst_lb vdda vdda sg13_hv_pmos w=0.5u l=2u

xitmx  tmx_n   tmx   vddd  vss  sg13g2_inv_1
* 6u/0.45u and 0.5u/2u: as for trk
xmtmx1 tmx_lb  tmx   vss   vss  sg13_hv_nmos w=6u   l=0.45u
xmtmx2 tmx_l   tmx_n vss   vss  sg13_hv_nmos w=6u   l=0.45u
xmtmx3 tmx_lb  tmx_l  vdda vdda sg13_hv_pmos w=0.5u l=2u
xmtmx4 tmx_l   tmx_lb vdda vdda sg13_hv_pmos w=0.5u l=2u

* -----------------------------------------------------------------------------
* Restoring inverters
* -----------------------------------------------------------------------------

* 1u/0.45u and 2u/0.4u: unit inverter, balanced edges
xmtb1  trk_hb  trk_l  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmtb2  trk_hb  trk_l  vdda vdda sg13_hv_pmos w=2u   l=0.4u
xmth1  trk_h   trk_hb vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmth2  trk_h   trk_hb vdda vdda sg13_hv_pmos w=2u   l=0.4u
xmrb1  rst_hb  rst_l  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmrb2  rst_hb  rst_l  vdda vdda sg13_hv_pmos w=2u   l=0.4u
xmrh1  rst_h   rst_hb vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmrh2  rst_h   rst_hb vdda vdda sg13_hv_pmos w=2u   l=0.4u
xmmb1  tmx_hb  tmx_l  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmmb2  tmx_hb  tmx_l  vdda vdda sg13_hv_pmos w=2u   l=0.4u

* -----------------------------------------------------------------------------
* Non-overlap latch
* -----------------------------------------------------------------------------

* early track: trk and not rst and not p2
* 1u/0.45u pull-downs; 10u/0.4u series pull-ups, so p1 rises after p2 as soon as po does
xme1   p1e_i   trk_hb vss  vss  sg13_hv_nmos w=1u   l=0.45u
xme2   p1e_i   rst_h  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xme3   p1e_i   p2_d   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xme4   e1      trk_hb vdda vdda sg13_hv_pmos w=10u  l=0.4u
xme5   e2      rst_h  e1   vdda sg13_hv_pmos w=10u  l=0.4u
xme6   p1e_i   p2_d   e2   vdda sg13_hv_pmos w=10u  l=0.4u

* hold: not trk and not rst and not po
* p2 waits on po alone. po is high whenever p1 is and falls through a copy of p1's NOR2 and
* drivers, and a fourth series PMOS here left the operating point of the track and reset
* states unsolvable.
* 1u/0.45u and 6u/0.4u
xmh1   p2_i    trk_h  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmh2   p2_i    rst_h  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmh3   p2_i    po_d   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmh4   h1      trk_h  vdda vdda sg13_hv_pmos w=6u   l=0.4u
xmh5   h2      rst_h  h1   vdda sg13_hv_pmos w=6u   l=0.4u
xmh6   p2_i    po_d   h2   vdda sg13_hv_pmos w=6u   l=0.4u

* output reset: (trk or rst) and not p2, which is p1e_i or (rst and not p2_d)
* in one gate, so po stays high where the reset hands over to track.
* 1u/0.45u and 2u/0.45u in series to match the other pull-downs, 6u/0.4u pull-ups
xmq1   po_i    p2_d   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmq2   po_i    trk_hb q1   vss  sg13_hv_nmos w=2u   l=0.45u
xmq3   q1      rst_hb vss  vss  sg13_hv_nmos w=2u   l=0.45u
* The parallel pair sits at vdda: with p2_d next to vdda the test-mode idle state (rst high,
* trk low) had no operating point in ngspice.
xmq4   q2      trk_hb vdda vdda sg13_hv_pmos w=6u   l=0.4u
xmq5   q2      rst_hb vdda vdda sg13_hv_pmos w=6u   l=0.4u
xmq6   po_i    p2_d   q2   vdda sg13_hv_pmos w=6u   l=0.4u

* The feedback is taken at the driven outputs, so the gaps include the drivers.
* 0.5u/2u and 1u/2u: slow pairs that set most of each gap, about 2.7 ns at typ. An rppd into a
* cap_cmim spreads less over the corners and met the 2 to 4 ns target, but left the operating
* point of several whole-circuit benches unsolvable in ngspice.
xmf1   po_f    po     vss  vss  sg13_hv_nmos w=0.5u l=2u
xmf2   po_f    po     vdda vdda sg13_hv_pmos w=1u   l=2u
xmf3   po_d    po_f   vss  vss  sg13_hv_nmos w=0.5u l=2u
xmf4   po_d    po_f   vdda vdda sg13_hv_pmos w=1u   l=2u
xmf5   p2_f    p2     vss  vss  sg13_hv_nmos w=0.5u l=2u
xmf6   p2_f    p2     vdda vdda sg13_hv_pmos w=1u   l=2u
xmf7   p2_d    p2_f   vss  vss  sg13_hv_nmos w=0.5u l=2u
xmf8   p2_d    p2_f   vdda vdda sg13_hv_pmos w=1u   l=2u

* -----------------------------------------------------------------------------
* Early fall of p1e
* -----------------------------------------------------------------------------

* 0.5u/2u and 1u/2u: four slow stages, p1 falls about 1.5 ns after p1e
xmd1   d1      p1e_i  vss  vss  sg13_hv_nmos w=0.5u l=2u
xmd2   d1      p1e_i  vdda vdda sg13_hv_pmos w=1u   l=2u
xmd3   d2      d1     vss  vss  sg13_hv_nmos w=0.5u l=2u
xmd4   d2      d1     vdda vdda sg13_hv_pmos w=1u   l=2u
xmd5   d3      d2     vss  vss  sg13_hv_nmos w=0.5u l=2u
xmd6   d3      d2     vdda vdda sg13_hv_pmos w=1u   l=2u
xmd7   d4      d3     vss  vss  sg13_hv_nmos w=0.5u l=2u
xmd8   d4      d3     vdda vdda sg13_hv_pmos w=1u   l=2u

* p1 = p1e_i or d4, so p1 rises with p1e and falls after it
* 1u/0.45u and 4u/0.4u: NOR2
xmo1   p1_n    p1e_i  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmo2   p1_n    d4     vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmo3   o1      d4     vdda vdda sg13_hv_pmos w=4u   l=0.4u
xmo4   p1_n    p1e_i  o1   vdda sg13_hv_pmos w=4u   l=0.4u

* The p1e path gets the same NOR2 with its second input tied low, so the
* rising edges of p1 and p1e stay matched.
* 1u/0.45u and 4u/0.4u: copy of the NOR2 above
xmo5   p1e_n   p1e_i  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmo6   p1e_n   vss    vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmo7   o2      vss    vdda vdda sg13_hv_pmos w=4u   l=0.4u
xmo8   p1e_n   p1e_i  o2   vdda sg13_hv_pmos w=4u   l=0.4u

* 1u/0.45u and 2u/0.4u: unit inverter standing in for the NOR2 of p1
xmo9   p2_n    p2_i   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmo10  p2_n    p2_i   vdda vdda sg13_hv_pmos w=2u   l=0.4u

* po = po_i or d4, so the output reset opens with p1, not with p1e
* 1u/0.45u and 4u/0.4u: copy of the NOR2 of p1
xmo11  po_n    po_i   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmo12  po_n    d4     vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmo13  o3      d4     vdda vdda sg13_hv_pmos w=4u   l=0.4u
xmo14  po_n    po_i   o3   vdda sg13_hv_pmos w=4u   l=0.4u

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------

* Each phase: two mid inverters, then 4u/0.45u and 10u/0.4u finals, which give
* about 0.6 ns 10-90 % into 0.5 pF at typ. The complement comes one stage
* earlier, so it switches about 0.2 ns ahead of the true phase.
* 1u/0.45u and 3u/0.4u mid stages (fan-out 4 into the finals)
xmp1a  p1_a    p1_n   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmp1b  p1_a    p1_n   vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmp1c  p1_c    p1_a   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmp1d  p1_c    p1_a   vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmp1e  p1      p1_c   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xmp1f  p1      p1_c   vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2
xmp1g  p1b     p1_a   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xmp1h  p1b     p1_a   vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2

xmpea  p1e_a   p1e_n  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmpeb  p1e_a   p1e_n  vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmpec  p1e_c   p1e_a  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmped  p1e_c   p1e_a  vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmpee  p1e     p1e_c  vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xmpef  p1e     p1e_c  vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2
* p1eb and prstb_sum rise only to the rail, so the off PMOS on the summing nodes stay within
* vdda when those nodes fall below vss in hold. Each PMOS sits in a well on the rail.
* 3u/0.45u: from the rail p1eb needs a weaker pull-down than from vdda to reach 0.7 V, the
* top-plate switches' threshold, no sooner after p2 falls (2.1 ns at ss_cold, 3.6 V)
xmpeg  p1eb    p1e_a  vss  vss  sg13_hv_nmos w=3u   l=0.45u
* 30u/0.4u: 1.65 V of drive at the lowest rail, so p1eb still crosses 0.7 V ahead of p1
xmpeh  p1eb    p1e_a  rail rail sg13_hv_pmos w=30u  l=0.4u  ng=6

xmp2a  p2_a    p2_n   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmp2b  p2_a    p2_n   vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmp2c  p2_c    p2_a   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmp2d  p2_c    p2_a   vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmp2e  p2      p2_c   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xmp2f  p2      p2_c   vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2
xmp2g  p2b     p2_a   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xmp2h  p2b     p2_a   vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2

xmpoa  po_a    po_n   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmpob  po_a    po_n   vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmpoc  po_c    po_a   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmpod  po_c    po_a   vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmpoe  po      po_c   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xmpof  po      po_c   vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2
xmpog  pob     po_a   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xmpoh  pob     po_a   vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2

xmpra  prst_a  rst_hb vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmprb  prst_a  rst_hb vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmprc  prst_c  prst_a vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmprd  prst_c  prst_a vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmpre  prst    prst_c vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xmprf  prst    prst_c vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2
xmprg  prstb   prst_a vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xmprh  prstb   prst_a vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2
* 2u/0.45u and 6u/0.4u: the two 4u reset gates on the summing nodes, on the rail
xmprs  prstb_sum prst_a vss  vss  sg13_hv_nmos w=2u   l=0.45u
xmprt  prstb_sum prst_a rail rail sg13_hv_pmos w=6u   l=0.4u

xmpta  ptm_a   tmx_hb vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmptb  ptm_a   tmx_hb vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmptc  ptm_c   ptm_a  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xmptd  ptm_c   ptm_a  vdda vdda sg13_hv_pmos w=3u   l=0.4u
xmpte  ptm     ptm_c  vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xmptf  ptm     ptm_c  vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2
xmptg  ptmb    ptm_a  vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xmpth  ptmb    ptm_a  vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2

.ends phasegen
