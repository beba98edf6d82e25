.. ============================================================================
.. datasheet.rst    polder-hold datasheet
.. ============================================================================

=====================
polder-hold datasheet
=====================

1 Description
=============

polder-hold is a differential bootstrapped track-and-hold for the 10-bit, 1 MS/s housekeeping
SAR ADC of an optical-transceiver chip, in IHP SG13G2. The analog part runs on sg13_hv MOS at
3.3 V (3.0 to 3.6 V, -40 to 125 C) with cap_cmim sampling capacitors and rppd resistors. The
input is sampled on the bottom plates of 1 pF per side and held by a fully differential
folded-cascode amplifier in flip-around, so the held output equals the sampled input with no
capacitor ratio.

Every switch on the amplifier's summing node has its far end on vcm, the node's own potential in
hold, so an off switch there sees about 0 V and the hold node does not leak at 125 C. The
switches on the summing nodes, the bottom-plate reset, the output reset and the CMFB's sense
refresh are hv PMOS, whose radiation-induced leakage the study of TID failures in SAR ADCs
(Sections 4 and 5) finds negligible, so the NMOS leakage that the study traced to the top-plate
switch does not drain the held charge through them. Two NMOS stay off in hold beside the signal:
the bootstrapped input switches on the bottom plates and the test mux on the outputs (section
5.2). The output reset and the sense refresh follow the outputs in hold, so their n-wells are
switched: on vcm while they conduct and on vdda in hold, where no drain junction forward-biases
over the signal range.

An input at either rail moves the summing nodes far from vcm in hold (near vcm - 2.4 V with both
inputs at vdda). The gates of the summing-node PMOS therefore rise only to an on-chip gate rail
at vcm + (vdda - vcm)/4, 1.65 to 1.8 V, so an off switch there sees at most 3.13 V in the
stress probe (section 5.3), and its gate still stands above its summing node at vcm + 0.34 V,
the summing node's excursion at the start of hold (section 5.4). The rail is an rppd divider
between vdda and vcm, decoupled by 8 pF, so both figures scale with vdda - vcm over every
process and temperature. It sinks (vdda - vcm)/208 kOhm into vcm, 7.8 to 13.1 uA over the
corners.

A sequencer in SystemVerilog on sg13g2_stdcell at 1.2 V runs conversion mode, in which the
track phase follows the sample clock, and a production test mode, in which a tester measures the
dielectric absorption of the sampling capacitors as a loss tangent (section 7).

2 Block diagram
===============

The signal path and the phase generation are shown below.

::

   vinp --Rs--> bootswitch --+                       +--> outp --> SAR 2 pF --+
   vinn --Rs--> bootswitch --+-> caparray <-> holdamp +--> outn --> SAR 2 pF --+--> testmux --> atp, atn
                                    ^  ^         ^  ^
   vcm (1.2 V reference) -----------+  |  cmfb --+  +-- bias (constant gm, start-up)
                                       |
   clk_s, clk --> sequencer (1.2 V) --trk, rst, tmx--> kit buffers --> phasegen (3.3 V) <-- gaterail
                                                        p1, p1e, p2, po, prst, ptm and complements

The blocks are listed in the table below, each one subcircuit under spice/.

==========  =====================================================================================
block       content
==========  =====================================================================================
bootswitch  bootstrapped NMOS input switch, one per side, boost capacitor in cap_cmim
phasegen    level shifters from 1.2 to 3.3 V and the non-overlapping phases p1, p1e, p2, po, prst, ptm,
            p1eb and prstb_sum from final stages on the gate rail
gaterail    rppd divider from vdda to vcm at a quarter of vdda - vcm, decoupled by 8 pF of cap_cmim
caparray    4 x 250 fF cap_cmim per side, common-centroid with dummies, the phase switches, and the
            switches of the output reset's n-wells
holdamp     fully differential folded cascode, PMOS input, NMOS folding
cmfb        switched-capacitor common-mode feedback, refreshed in track and reset, active in hold,
            with the switches of the sense refresh's n-wells
bias        constant-gm reference with an rppd resistor and a start-up device
testmux     sg13_hv transmission gates from outp, outn to atp, atn in test mode
sequencer   rtl/sequencer.sv, conversion and test sequences with reset, ts and th counters
==========  =====================================================================================

phasegen makes the switch phases below from trk, rst and tmx, each with its complement. Only the
track phases may overlap each other, and at least 1.7 ns separates every track phase from p2 at
every corner (section 5.4).

=====  =====================================  ==========================================================
phase  high                                   drives
=====  =====================================  ==========================================================
p1     track, falls 2.5 to 5.5 ns after p1e   bootswitches
p1e    track, p1eb is its complement          top-plate PMOS (p1eb, gate-rail level), which opens the sample
p2     hold                                   flip switches, CMFB connection to the outputs
po     track or reset (p1 or prst)            output-reset PMOS (pob), CMFB refresh (po on cmc, pob on the sense plates),
                                              n-well switches (pob to vcm, po to vdda)
prst   test-mode reset                        summing-node reset PMOS (prstb_sum, gate-rail level),
                                              bottom-plate reset PMOS (prstb)
ptm    test mode, track and hold              test mux
=====  =====================================  ==========================================================

po keeps the amplifier in its track state through the test-mode reset and idle, with its
outputs on vcm and its common-mode level refreshed, so the outputs and the SAR's capacitors
never rail before a measurement. p2 waits on po, so po and p2 never overlap, also where the
reset begins and ends.

3 Ports
=======

The IP has the ports below. Logic inputs are 1.2 V levels and analog ports sit on vdda.

===========  ===  ===================================================================
port         dir  description
===========  ===  ===================================================================
vdda, vss    -    3.3 V analog supply and ground
vddd         -    1.2 V logic supply (1.08 to 1.32 V)
vinp, vinn   in   input, vcm +- 0.45 V per side, 1.8 Vpp differential full scale
vcm          in   1.2 V reference, common mode of input and output; sinks 7.8 to 13.1 uA
                  through the gate rail
outp, outn   out  held output to the SAR, common mode vcm
atp, atn     out  test pins, the held output through the test mux in test mode, valid
                  until the clk edge that ends the hold (section 7)
clk_s        in   sample clock, 1 MHz, high 450 ns (track) and low 550 ns (hold)
clk          in   sequencer clock, 10 MHz
rst_n        in   logic reset, active low
mode         in   0 conversion, 1 test
start        in   a rising edge begins one test measurement
ts[3:0]      in   track time in clk cycles, 1 to 10
th[9:0]      in   hold time in clk cycles, 8 to 512
===========  ===  ===================================================================

Any input level from vss to vdda is survived, and the next in-range sample is right (row
overrange_recovery). The SAR must open its sampling switch between 500 and 540 ns into hold,
before clk_s rises and resets the outputs to vcm. The SAR must put no NMOS on its top plates, which its
sampling switch joins to the outputs through the hold, since an off NMOS there loads the held
output with its radiation-induced leak (section 5.2). The bench's SAR resets its top plates through a PMOS
whose n-well is on vcm during the reset and on vdda otherwise. In test mode clk_s must stay low, so that the
SAR keeps its capacitors on the output through the measured hold. mode, start, ts and th are
timed against clk as register outputs of the chip (20 ns input delay in the flow's
constraints); mode is not synchronised inside the sequencer.

4 Operating conditions
======================

Every row is signed off at the five corners below. Each moves process, supply, temperature and
passives together, and the logic supply follows the library corner of its process.

=======  ===  ===========  ======  ======  ======
corner   MOS  temperature  vdda    vddd    rppd, cap_cmim
=======  ===  ===========  ======  ======  ======
typ      tt   27 C         3.3 V   1.2 V   typical
ss_cold  ss   -40 C        3.0 V   1.08 V  wcs
ss_hot   ss   125 C        3.0 V   1.08 V  wcs
ff_cold  ff   -40 C        3.6 V   1.32 V  bcs
ff_hot   ff   125 C        3.6 V   1.32 V  bcs
=======  ===  ===========  ======  ======  ======

The benches drive every input through a real source (200 Ohm per side for vinp and vinn, 50 Ohm
for vcm and the clocks, 1 ns edges), load outp and outn with the SAR's 2 pF per side behind its
sg13_hv switch, and load atp and atn with 10 pF each. Every cap_cmim carries five series R-C
branches (tau 10 ns to 100 us, each 1.76e-3 of its capacitance), which is the bench's
dielectric absorption at a tan d of 1.2e-3.

5 Characteristics
=================

5.1 Rows
--------

The table below gives every row of the sign-off at every corner that it names, as the worst
over its mismatch samples and swept loads. The rows and their limits are the specification's,
apart from the project rows sar_capture, reset_exit, overrange_recovery, tid_error and
noise_estimate, and the row of each drawn leaf alone. All figures come from one run, `bash
.ci/run` (make test) in a fresh clone of commit 44b1523, which gave SIGNOFF PASS for all six
configurations and ended "93 passed, 0 failed". "Five leaves extracted" means bootswitch, caparray, holdamp, cmfb and bias
simulated from their layout (capacitance only), with phasegen and testmux as schematics and their
estimated wire loads. A drawn leaf's own row runs with that leaf extracted and the other leaves
as schematics. Units are those of the limit.

.. include:: results.rst

The rows with samples were judged on five fixed-seed mismatch samples each: sfdr_mismatch gave
102.7 to 108.1 dB at typ and droop 0.0004 to 0.0009 mV at ff_hot. The phase margins are the
worst of the 2 pF and 10 pF loads, always the 2 pF load (pm_diff 82.95 to 83.18 deg and pm_cm
88.48 to 88.88 deg at 10 pF). The gate rail sets the startup figure now: it settles within 1 %
0.06 to 0.22 us after the end of the 10 us supply ramp, where the bias alone settled before the
ramp ended. Four planted faults were caught in the same run: the bias without its start-up device
(schematic and layout) fails startup, the hold counter one cycle short fails logic, the n-side
folding sink of the hold amplifier at 63u against 70u (schematic and layout) fails function_typ,
and caparray without its west substrate ties fails the kit's deck on LU.b in the caparray
configuration.

The table below gives the rows that the gate rail, the larger amplifier and the tid bench's new
terms move, at the corner where each is tightest, beside the CI run of commit 0c7fb97 (five
leaves extracted in both).

===========  =========  =============  =============
row          corner     0c7fb97        44b1523
===========  =========  =============  =============
tid_error    ss_hot     1.15 mV        2.53 mV
tid_error    typ        1.11 mV        2.46 mV
power        typ        0.755 mW       1.23 mW
pm_diff      ff_cold    81.49 deg      67.70 deg
pm_cm        ss_cold    85.49 deg      83.38 deg
settle       ss_cold    0.162 mV       0.163 mV
sfdr         ff_hot     94.78 dB       97.55 dB
sfdr         ss_hot     96.30 dB       100.8 dB
function     ff_hot     1.17 mV        1.24 mV
tand         ss_cold    0.944 %        1.01 %
startup      ss_hot     0.0122 us      0.216 us
===========  =========  =============  =============

The tid figure of 0c7fb97 comes from the earlier bench, which left out the test mux and held its
input still. On the present bench that design reads 4.66 mV at ss_hot (section 5.2). The
amplifier's 240 uA tail brings the power from 0.755 to 1.23 mW, within the 1.5 mW target, and
its larger pair lowers pm_diff, which keeps 12.7 deg above the limit and 7.7 deg above the 60 deg
target.

5.2 Radiation-induced leakage
-----------------------------

The study of TID failures in SAR ADCs traced the failures to leakage across the NMOS top-plate
switch, which it models as 1.5 MOhm. The tid bench is the function bench with that resistance
across every NMOS that is off in hold beside the signal: the input switches, the test mux's NMOS
from the outputs to atp and atn, and the CMFB's cmc refresh. Its input moves to the next level
20 ns into each hold, as a multiplexed housekeeping channel does, so the leak across the open
input switch sees the whole step. The bench's SAR load resets its top plates through a PMOS with
a switched n-well, and the SAR interface rules of section 3 ask the same of the SAR. The table
below gives the figure beside the design before the amplifier was enlarged (commit 798ec5b on
this bench), the figure of the bench before it counted the mux and the moving input, and the
first cut (commit 46ae6fd), whose top-plate, test-reset, bottom-plate reset, output reset and
sense-plate refresh switches were NMOS, with the leak across each of them.

=========================================  ========  ========  ===============================================
design and bench                           typ       ss_hot    run
=========================================  ========  ========  ===============================================
polder-hold, five leaves extracted         2.46 mV   2.53 mV   tid bench, the CI run of section 5.1
100 uA pair, five leaves extracted         4.27 mV   4.66 mV   tid bench at commit 798ec5b's design
100 uA pair, input still, mux not counted  1.11 mV   1.15 mV   the earlier tid bench, CI run of 0c7fb97
first cut, schematic                       24.07 mV  23.30 mV  the earlier tid bench on 46ae6fd
=========================================  ========  ========  ===============================================

The leaks on the output side load the outputs, which the loop holds only to 1/(gm beta), and the
input switch's leak reaches the output through the flip switch. The terms add linearly (tid
bench copies at ss_hot, schematic, 100 uA pair): 1.19 mV without leaks, 1.95 to 2.61 mV more
for the input switches with the input moving, 1.43 mV for the mux and none for the cmc refresh,
and an NMOS reset on the SAR's top plate would add another 1.43 mV. The pair of 240u/0.4u on a
240 uA tail brings 1/(gm beta) at ss_hot from 2.37 kOhm to 0.99 kOhm (pm deck copy with a
current into one output, holdamp extracted), which is what holds the row. The errors of the
first cut are gain errors: leaks across the summing-node switches lose charge while the summing
nodes step up to 0.34 V off vcm in the first 45 ns of hold. The project row tid_error holds the
function row's 3.5 mV at typ and ss_hot.

5.3 Device voltages
-------------------

The stress probe (make stress at commit 44b1523, benches/stress.sp with the probe written by
tools/stress_gen.tcl) runs the whole circuit at ff_cold, the highest supply with the fastest
edges, driven by the sequencer through phasegen. Seven conversions take the input at full
scale, both inputs at vss, both at vdda, and split to the two rails, and the sequencer then
enters a test-mode reset from track, leaves it into track and enters it again from hold. The
probe judges every sg13_hv device's gate against its channel (the larger of the magnitudes of vgs and vgd)
and its drain against its source, held to vdda (3.6 V) with no transient allowance. It names
every device terminal, so it runs on schematics. The table below gives the worst device of each
leaf over the whole run.

==========  ==================  ==================  ==========================================================
leaf        gate to channel     drain to source     cause where over vdda
==========  ==================  ==================  ==========================================================
bootswitch  3.69 V (xmn2)       3.76 V (xmn1)       clock feedthrough onto pg and x on the phase edges
caparray    3.86 V (xmzbn)      2.58 V (xmfpn)      bottom plate at -0.26 V at the start of a hold with the inputs at vss
phasegen    4.80 V (xmf7)       4.99 V (xmf4)       slow pairs pulled past the rails by the latch gates' drains
holdamp     2.80 V (xmsu)       3.44 V (xmp0)
cmfb        3.81 V (xmhnp)      2.43 V (xmwsn)      sense plates unclamped in overrange
bias        3.60 V (xms3)       3.59 V (xms3)
testmux     3.68 V (xmpn)       2.10 V (xmnn)       outputs below vss at the end of an overrange hold
==========  ==================  ==================  ==========================================================

With both inputs at vdda the summing nodes fall to -1.32 V in hold, and their PMOS, whose gates
rise only to the gate rail (at most 1.81 V here), see at most 3.13 V, against 5.24 V with their
gates at vdda (commit 0c7fb97). caparray's devices over vdda come from nodes that edges push
past the rails for a few ns. The bottom plates dip to -0.26 V at the start of a hold with the
inputs at vss, from the input switch's channel charge and p2b's edge onto a plate that floats
until the flip closes, against the gates at vdda of the bottom-plate reset and the flip PMOS. A
per-device listing of the same bench (commit 873581c, before the amplifier was enlarged) reads
the flip PMOS at 3.81 V, the output reset at 3.70 V (the flip NMOS releases its charge onto a
railed output when p2 falls at the end of an overrange hold) and the well switches to vdda at
3.64 V (po dips 42 mV below vss as it rises). On this design a copy of the bench reads the flip
NMOS at 3.75 V, since p2 overshoots to 3.67 V while an output sits 86 mV below vss. In phasegen each slow 0.5u/2u pair drives a 10u or 6u latch gate, and when that device's
drain falls its gate-drain capacitance pulls the pair's weak output about 1.3 V past the rail,
worst at test-mode reset entry. The bootstrapped devices (xms, xmb, xmn1, xmgc) hold their gate
on the boosted node over a bulk on vss, so their gate-to-bulk reaches 7.02 V (xms), and the
boosted node's junctions (xmgd1's drain on g, the n-wells of xmc and xmpg on bt) reach 7.02 V
against the substrate. These are printed and not limited, as in every bootstrapped switch. Every
device over vdda stands in signoff/pending with the attempts made on it.

5.4 Phases
----------

The table below gives phasegen's timing at every corner (phasegen bench, `signoff sim` at each
corner at commit 44b1523, schematic; CI runs no bench without a row). The phases drive 0.5 pF
each, apart from p1eb and prstb_sum, which drive caparray's own switch gates from the gate rail.
The early edge is p1eb rising through 0.7 V, where the top-plate PMOS opens, since its source
and n-well sit on vcm and 0.7 V is the highest vcm - \|Vtp\| of the corners. The gaps are taken
between half-supply crossings of p1, po and p2 and the early edge, and gap_2o_reset is the gap
from p2 to po where a test-mode reset begins in hold. The edges of p1eb and prstb_sum are taken
between 10 and 90 % of the rail.

=======  =============  ===========  ===========  ===========  ===========  ===========  =================  =============
corner   lead_p1e (ns)  gap_12 (ns)  gap_o2 (ns)  gap_21 (ns)  gap_2o (ns)  gap_2e (ns)  gap_2o_reset (ns)  edge_max (ns)
=======  =============  ===========  ===========  ===========  ===========  ===========  =================  =============
typ      3.49           2.47         2.46         2.99         2.90         2.59         2.82               0.82
ss_cold  3.25           2.49         2.48         2.98         2.88         2.51         2.82               0.99
ss_hot   5.49           3.80         3.79         4.65         4.49         4.06         4.38               1.29
ff_cold  2.40           1.72         1.72         2.07         2.01         1.79         1.95               0.60
ff_hot   4.10           2.69         2.68         3.30         3.21         2.93         3.09               0.83
=======  =============  ===========  ===========  ===========  ===========  ===========  =================  =============

The same bench prints the gate rail. One top-plate switch there sees its summing node step to
vcm + 0.34 V with p2, and the bench reads how far its gate stands above that node through the
hold (at least 0 is the target) and the current into the node once the step has passed, which
includes the node's drain junction, forward-biased by 0.34 V to its n-well on vcm. The table
below gives these at the five corners and at two crossings of the ranges (--at vdd).

================  ========  ================  ================  ================  =============
corner            rail (V)  dip at p1eb (mV)  gate margin (mV)  off current (nA)  lead_p1e (ns)
================  ========  ================  ================  ================  =============
typ               1.725     34.5              154               0.76              3.49
ss_cold           1.650     27.2              85                0.81              3.25
ss_hot            1.650     28.8              84                5.9               5.49
ff_cold           1.800     42.3              221               0.55              2.40
ff_hot            1.800     44.5              220               5.2               4.10
ss_cold at 3.6 V  1.800     31.9              231               0.90              2.73
ff_hot at 3.0 V   1.650     38.3              75                27.9              4.91
================  ========  ================  ================  ================  =============

The gaps are set by a slow inverter pair in each of the latch's two feedbacks. A MOS delay
spreads about 2.5 times from ff_cold to ss_hot, so the gaps miss the block's 2 to 4 ns target
at both ends, as signoff/pending states, while no phases overlap. An rppd into a cap_cmim met
the target but left operating points of the whole circuit unsolvable in ngspice (design
failures, phase gaps). Starved delay stages into a 250 fF cap_cmim gave 1.77 to 4.56 ns and also
left operating points unsolvable (design failures, starved delay stages).

5.5 Reset from the railed state
-------------------------------

make reset-rail (at commit 0c7fb97) runs the tan d bench at ss_cold on a copy of the tree with
about 1 mV of offset planted in the hold amplifier (one folding sink 1 % narrow), every output
forced to 2.87 V at the start and a 20 us reset, beside the unpatched tree (schematic). At the end
of the reset the outputs sit at 1.1999 V and 1.2000 V and cmc at its refresh level of 0.8875 V, and
the fitted tan d is 1.2475 % from the bench value against 1.2258 % unpatched. Before po, with both
loops open through the reset, the same offset and a 20 us reset left the outputs at 2.869 V and
2.873 V (design review, W1).

5.6 Plots
---------

The plot below shows the held differential output after a full-scale rising step at ss_cold, the
corner where the settle row is worst (162.9 uV), as its deviation from the value at 500 ns with the
0.8 mV band from 400 ns (make plots at commit 44b1523, five leaves extracted). The tail after 120
ns is the absorption of the sampling capacitors. The step at 518 ns is the SAR opening its switch.

.. image:: settling.png
   :alt: held output deviation after a full-scale step, ss_cold

The plot below shows the spectrum of the 64 coherent held samples at ff_hot, the corner where the
sfdr row is worst (97.55 dB, make plots at commit 44b1523, five leaves extracted), with the aliased
third harmonic at bin 29 as the worst spur. With the n-wells of the output reset and the sense
refresh on vcm the hot corners gave about 71 dB (CI run of 22c6dec), from their drain junctions
forward-biased by full scale. The figures are taken at reltol 1e-4, which puts a numerical floor
near 77 dB under them, since a held value can move by about 90 uV. Section 5.9 gives the same bench
at reltol 1e-5.

.. image:: spectrum.png
   :alt: spectrum of 64 held samples at ff_hot

5.7 Crossings of the ranges
---------------------------

Each block's shortest bench was also run once, outside CI, at the crossings of the
specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, and the passives skewed
against the transistors), on the schematic, by make crossings on the design of commit 44b1523.
doc/corners.rst lists the figures. Every figure meets its limit, target or window there,
phasegen's gaps lie between 2.12 and 3.93 ns, pm_diff is at least 74.0 deg and the settle bench
reads at most 0.164 mV.

5.8 CI time
-----------

The CI run of section 5.1 took 34 min 49 s of wall time and 15,306 s of user CPU (78 s of
system time) on 8 cores, against 23 min 0 s and 10,094 s at commit 0c7fb97 and 43 min 31 s and
19,490 s at commit ec136d7, and against the ceiling of 60 minutes and the aim of 30. The growth
since 0c7fb97 comes from the larger hold amplifier, whose extracted netlist holds 215 devices
against 127, so every whole-circuit time point costs more (sfdr's summed
analysis time rose from 10,903 s to 16,638 s at about the same number of points).

Two solver settings make the cut, both chosen from ngspice's own accounting (rusage all after
each whole-circuit transient). ngspice lowers trtol from 7 to 1 for the whole circuit once it
holds an XSPICE device (the sequencer's bridges and d_cosim), so signoff/spice.toml sets xtrtol
back to 7. Each whole-circuit transient also bounds its step at 10 ns, so the time points are
spent on the edges. In the function bench at ss_hot about 70 % of the remaining points sit on
the circuit's own phase and SAR edges and about 18 % on the 1 ns edges of the 10 MHz sequencer
clock, with 3.3 Newton iterations a point and 83 % of the time in device load, so no more can be
taken without slower source edges or looser tolerances. Each bench keeps its full length.

The table below gives each row at the corner where it is tightest, before and after the two
settings, on the design of section 5.1. "Before" is `signoff sim` of a copy of commit 0c7fb97
without them, and "after" is `signoff sim` at that commit (function, sfdr, droop) or the CI run
(the others), five leaves extracted, no mismatch. CPU is the user time of each simulation while
other runs shared the cores. Every figure moves by less than the solver's floor of about 90 uV
on a held value (near 77 dB for sfdr).

===========  =======  ============  ============  ===============  ==========================
row          corner   before        after         CPU (s)          time points
===========  =======  ============  ============  ===============  ==========================
function     ss_hot   1.1513 mV     1.1518 mV     138.9 to 84.0    20,516 to 10,577
sar_capture  ss_hot   0.8035 mV     0.8116 mV     same run
tid_error    ss_hot   1.1495 mV     1.1499 mV     135.3 before
sfdr         ss_hot   96.24 dB      96.30 dB      1104.1 to 609.0
settle       ss_cold  0.1615 mV     0.1615 mV     72.6 before
tand         ss_cold  0.9389 %      0.9443 %      166.7 before
reset_exit   ss_cold  2.689 mV      2.685 mV      same run
droop        ff_hot   0.0042 mV     0.0041 mV     20.1 to 13.2     2,278 to 1,097
overrange    ff_hot   1.8313 mV     1.8315 mV     113.1 before
===========  =======  ============  ============  ===============  ==========================

The table below gives each whole-circuit bench of the CI run with ngspice's own figures, summed
over its runs (corners and mismatch samples). This ngspice build times an analysis by the clock,
so under CI's load of about 20 simultaneous runs on 8 cores the analysis time exceeds the CPU
that the run used. The 15,306 s of user CPU include every bench of the six configurations, the
four planted faults, the layout, extraction and the flow.

==========  ====  =================  ===============  ===============
bench       runs  analysis time (s)  accepted points  rejected points
==========  ====  =================  ===============  ===============
sfdr        10    16,638             735,190          216,880
function    5     1,618              45,078           13,019
tand        5     970                27,279           2,702
settle      5     753                17,536           4,988
overrange   5     733                34,145           9,893
power       1     273                12,032           3,412
tid         2     326                17,595           5,042
droop       5     141                4,892            742
model       3     873                20,310           2,996
==========  ====  =================  ===============  ===============

The model row counts the tan d deck that the model bench runs at its three corners, not its
block runs. Joining the extracted leaves' parallel fingers into one device each halved every
whole-circuit run once more, but lost the model bench's operating point at ss_cold and was not
kept (design failures).

5.9 SFDR at reltol 1e-5
-----------------------

make sfdr-precise runs the sfdr bench outside CI at reltol 1e-5 (the variable reltol of
signoff/spice.toml, set with -D) at ss_hot and ff_hot and at typ with two fixed-seed mismatch
samples, five leaves extracted, so that the switches' budget of -78 dBc can be read above the
numerical floor of CI's reltol 1e-4. The table below gives its figures at commit 44b1523 beside
CI's at the same commit, and those of commit 0c7fb97 before the larger amplifier.

=============  =============  ==================  =============
run            1e-5, 44b1523  1e-4 (CI), 44b1523  1e-5, 0c7fb97
=============  =============  ==================  =============
ss_hot         99.69 dB       100.8 dB            98.78 dB
ff_hot         98.47 dB       97.55 dB            91.78 dB
typ, sample 1  101.43 dB      108.08 dB           102.06 dB
typ, sample 2  107.25 dB      106.13 dB           101.72 dB
typ, nominal   no figure      102.0 dB            no figure
=============  =============  ==================  =============

Every figure lies above 78 dB, so the distortion of the whole path, and with it that of the
switches, stays below their budget of -78 dBc at both hot corners with about 20 dB to spare. The
nominal typ run found no operating point at reltol 1e-5 at either commit (gmin and source
stepping and the transient start all failed), so the target ends in an error and the item stands
in signoff/pending. The two tolerances differ by up to 7 dB in one typ sample, so CI's sfdr above
100 dB carries several dB of numerical error.

6 Noise
=======

ngspice has no periodic noise analysis, so the noise of the held output is an estimate from
.noise (benches/noise.sp). Track and hold are each linearised at their own operating point,
and the output noise is integrated from 1 kHz to 100 GHz. In track, with the switches on, the
figure is the differential voltage across both sampling capacitors, which is the sampled kT/C
with the switches' and the 200 Ohm sources' noise. In hold the flip-around with the SAR's
switch on is held at its operating point by the same bench-only DC paths as the pm bench, and
the figure is the differential voltage across the SAR's 2 pF capacitors, the charge that the
SAR keeps (kT/(beta C) and the amplifier). On outp - outn itself the few tens of fF of wiring
see the switches' noise unfiltered, and the integral does not settle as the band widens. The
total is the root sum of squares.

The table below gives the estimate at every corner (noise bench, the CI run of section 5.1, five
leaves extracted). The project row noise_estimate holds the total to the budget's target of
200 uV rms, against 508 uV rms of 10-bit quantisation noise over 1.8 Vpp.

=======  ==============  =============  ==============
corner   track (uV rms)  hold (uV rms)  total (uV rms)
=======  ==============  =============  ==============
typ      88.8            90.5           126.8
ss_cold  74.8            75.9           106.5
ss_hot   97.8            99.3           139.4
ff_cold  82.1            84.2           117.6
ff_hot   107.4           110.2          153.9
=======  ==============  =============  ==============

7 Test mode and the tan d fit
=============================

In test mode (mode high) the sequencer runs one measurement for each rising edge of start. The
measurement has the phases below, in clk cycles of 100 ns. While no measurement tracks or
holds, the array sits in reset and the amplifier in its track state.

=======  ==================  ===========================================================
phase    length              state of the analog part
=======  ==================  ===========================================================
reset    5010 cycles         both plates of every Cs on vcm (prst), outputs on vcm and CMFB refreshed (po)
track    ts (1 to 10)        bottom plates on the input, outputs reset, test mux on (tmx)
hold     th (8 to 512)       flip-around, test mux on, the tester reads atp - atn before the hold's last clk edge
=======  ==================  ===========================================================

The reset lasts at least 500 us, so every absorption branch has relaxed (501.38 us from the
start's edge to the track in the sequencer testbench). The test mux is on from the start of
track, so the output reset presets atp and atn to vcm before the hold, and every hold drives the
tester's 10 pF from the same start. A start with ts outside 1 to 10, th outside 8 to 512, or
during a measurement is ignored, and both codes are latched with the start.

The tester must read atp - atn inside the hold, before the clk edge that ends it. That edge
opens the test mux about 2 ns later and before p2 falls, and the charge that the opening mux
injects then steps atp - atn by about 2 mV, with the sign of the level. The tester's 10 pF keep
that step until the next track. The sampling instant (p1e falling) follows the clk edge that
starts the hold by 2.4 to 3.0 ns in the table below, so a read at TH after the sampling instant
needs a hold of at least TH/100 ns + 1 cycles. The tan d row's reads at 0.8, 3.2 and 12.8 us
are taken in one hold of 129 cycles or more for each level (the tan d bench holds for 130). An
8-cycle hold ends 0.797 us after its sampling instant at typ (make testmode VIEW=transistors
TS=100n TH=0.8u at commit 747a7bc), below the fit's shortest th of 0.8 us. The grid's 51.2 us
point can only be read in the last cycle of a 512-cycle hold, and the readings then carry the
time actually read as th_s.

The table below gives the read window of one measurement at each level (make testmode
VIEW=transistors TS=100n TH=12.8u LEVEL=0.9 and LEVEL=-0.9 at commit 747a7bc, five leaves
extracted). Times are counted from the clk edge that ends the hold, the held error is read
20 ns before p2 falls, and the step is the change of atp - atn from that read to 100 ns after
p2 falls.

=======  ==========  ===========  =========  ========  ===========  ===========  ===========  ===========
corner   sampling    read         mux opens  p2 falls  held error   held error   step         step
         delay (ns)  window (us)  (ns)       (ns)      +0.9 V (uV)  -0.9 V (uV)  +0.9 V (uV)  -0.9 V (uV)
=======  ==========  ===========  =========  ========  ===========  ===========  ===========  ===========
typ      2.7         12.7973      2.09       4.10      -3525.1      +3503.2      +2017.3      -2021.3
ss_cold  3.0         12.7970      2.33       4.33      -3509.6      +3502.4      +1725.3      -1728.7
ff_cold  2.4         12.7976      1.87       3.28      -3542.9      +3508.7      +2203.6      -2206.9
=======  ==========  ===========  =========  ========  ===========  ===========  ===========  ===========

Reads that all fall after their holds carry the same step at every th, so it lands in the fit's
intercept and not in tan d. A mix of reads inside and after the hold does move tan d. Readings
put together from single holds of 9, 32 and 128 cycles at each level (make testmode
VIEW=transistors as above, read 20 ns before p2 falls or 100 ns after it) were fitted with make
tandelta READINGS. At typ all reads inside the hold fit to tan d = 1.2033e-3 (+0.28 %) and all
reads after it to 1.2056e-3 (+0.47 %), but with only the 12.8 us read after its hold the fit
gives -1.92e-4 and stops on a flipped sign. At ff_cold the three fits give 1.2028e-3 (+0.23 %),
1.2053e-3 (+0.44 %) and -3.21e-4.

The tester's fit (tools/tandelta.tcl) differences the held errors (held output less sampled
input) of two input levels at each (ts, th) and regresses them on ln((ts + th)/ts) with an
intercept, following dV = (2 V tan d / pi) ln((ts + th)/ts). Droop and offset that do not
depend on the level cancel in the difference, and a level-dependent offset or gain error lands
in the intercept. Offsets are reported untrimmed. The fit rejects a missing or garbled file,
ts or th at or below 0, exchanged ts and th, and a flipped sign.

The commands below serve the tester and the designer. CORNER defaults to typ.

==========================================  ==============================================================
command                                     what runs
==========================================  ==============================================================
make testmode TS=100n TH=51.2u              the product sequencer (5010-cycle reset) around the model at
                                            CORNER, printing the tester pins' held voltage at the end of
                                            the hold with the measured ts and th
make testmode ... VIEW=transistors          the whole circuit at CORNER from the DC reset state, five
                                            leaves extracted (benches/testmode.sp), also printing the
                                            read window and the pins' step after the hold
make tandelta READINGS=tm.csv               the fit of the tester's readings (level_v,ts_s,th_s,error_v)
make tandelta                               the model's readings over the whole tester grid at CORNER,
                                            fitted, against the ln law and the branches alone
make model-check                            the model bench at CORNER (section 8)
==========================================  ==============================================================

TS and TH take a time with an optional n or u (100n, 0.1us, 51.2u) and must lie on the
sequencer's grid. A missing value, a value that is not a time and one off the grid each stop
the command before anything is built. The test mode's transistor view starts from the DC
operating point with rst asserted, which is the relaxed state that the product's reset reaches,
and runs a sequencer build with a 4-cycle reset, so that a run costs the hold and not 500 us.

The table below gives one measurement at typ, +0.9 V differential, TS 100 ns and TH 51.2 us, in
both views (make testmode, then make testmode VIEW=transistors, at commit 747a7bc). The read is
counted from the sampling instant.

===========  ========  ===========  ===========  ==========  ==========
view         ts        th           read         held        held error
===========  ========  ===========  ===========  ==========  ==========
model        100.0 ns  51.2000 us   51.2000 us   0.895625 V  -4375.0 uV
transistors  103.3 ns  51.1961 us   51.1814 us   0.895616 V  -4384.0 uV
===========  ========  ===========  ===========  ==========  ==========

The transistors' track is 3.3 ns longer than the code's, because the phase generator's p1 falls
after the sequencer's edge, and their th is p2's width. The model reads its pins when tmx falls,
at the clk edge that ends the hold, since it leaves out the test mux's charge. The transistors
are read 20 ns before p2 falls, 16 ns before that edge.

make tandelta at typ (commit 747a7bc) fits the model's 56 readings (ts 1, 2, 5 and 10 cycles, th
8 to 512 cycles, +-0.9 V) to tan d = 1.163e-3, -3.10 % against the bench value of 1.2e-3, with
an intercept of -439 uV. The same grid with the model's static error and droop set to 0, which
leaves the five branches alone, fits to the same tan d, so the whole departure from the law is
the branches' own. Five branches one a decade approximate the ln law only, and the departure
depends on the grid. The plot below (make plots, tools/plots.tcl) shows the exact five-branch
law, with the charge shared between Cs and the branches, over ten ts and seven th: the fit gives
1.151e-3, -4.05 %. On the tan d bench's own reads (ts 100 ns, th 0.8, 3.2 and 12.8 us) the
branches and the law agree to about 0.1 %, and the transistors' fit is within 0.944 % at every
corner (section 5.1).

.. image:: tand_fit.png
   :alt: tan d fit on the five-branch law over the tester grid

8 Model
=======

model/th_model.sv is a timed real-number SystemVerilog model of th_analog, with the same ports
and the phases of rtl/sequencer.sv as its events. For each side it holds the voltage vc across
the sampling capacitance Cs and the voltages v of five series R-C branches beside it (each
1.76e-3 of the unit capacitance, tau 10 ns to 100 us). Between events every branch is advanced
exactly, v += (vc - v)(1 - exp(-dt/tau)). In reset both plates sit on vcm (vc = 0), in track vc
follows vin - vcm, and in hold each side's charge Cs vc + sum Ck v is conserved, so the charge
that the branches take comes out of vc. The held output adds the amplifier's offset, gain error
and droop, and settles to the held value by slewing and then one pole. The outputs sit on vcm
outside hold, as po holds them in track and reset, and atp and atn follow them while tmx is
asserted and keep the end of the hold on the tester's 10 pF. The model leaves out the step that
the test mux's opening puts on the pins (section 7). On the transistors that step is the same at
every th, so reads that all follow their holds would carry it into the fit's intercept only.
Icarus runs the whole tester grid, 56 measurements with the product's 500 us reset each, in
about a quarter of a second.

The model bench (tools/model_check.tcl, a command bench of signoff/polder-hold.toml that lists
every leaf) runs three sets of simulations at the corner. Block runs give the parameters:
benches/model_cs.sp reads Cs and the unit capacitance by an AC run of the caparray, and
benches/model_hold.sp holds both levels in th_analog with the SAR load, the test mux and 10 pF,
its absorption branches settled at the level, for the static error, the droop, the slew rate and
the time constant. The tan d deck then runs on the transistors, and the model runs the same
sequence with the short reset. The model's tester releases its reset and start about 180 ns
later than the tan d deck, but both wait in the relaxed reset state, where nothing evolves, and
read from their own sample time, so the reads do not depend on it. The figure
model.match_ratio is the worst over the six reads of the model's departure from the
transistors' held error, divided by the larger of 10 % of that error and 50 uV. The planted
fault holdamp_sink_mismatch (the n-side folding sink 63u against 70u) fails the row
function_typ.

The table below gives the parameters and the figure at the three corners of the row model
(model bench, the CI run of section 5.1, five leaves extracted).

=======  =======  ===========  ===========  ========  ===========  ================  =============  ===========
corner   Cs (fF)  branch (fF)  slew (V/us)  tau (ns)  offset (uV)  gain error (ppm)  droop (uV/us)  match_ratio
=======  =======  ===========  ===========  ========  ===========  ================  =============  ===========
typ      1003.4   1.758        4.53         14.7      -8.9         -198              0.021          0.099
ss_cold  1102.2   1.932        3.38         17.3      -4.8         -178              0.075          0.126
ff_cold  904.1    1.583        4.74         10.9      -14.3        -219              0.021          0.081
=======  =======  ===========  ===========  ========  ===========  ================  =============  ===========

The six reads at typ are given below, transistors against model.

======  =======  ==============  =========  =====
level   th       transistors     model      ratio
======  =======  ==============  =========  =====
+0.9 V  0.8 us   -1.6311 mV      -1.6446    0.083
+0.9 V  3.2 us   -2.5808 mV      -2.5640    0.065
+0.9 V  12.8 us  -3.4760 mV      -3.4534    0.065
-0.9 V  0.8 us   +1.5965 mV      +1.6136    0.107
-0.9 V  3.2 us   +2.5463 mV      +2.5331    0.052
-0.9 V  12.8 us  +3.4414 mV      +3.4229    0.054
======  =======  ==============  =========  =====

The largest departure is the read at -0.9 V and 0.8 us (ratio 0.107). Settling is complete long
before the first read at 0.8 us, so slew and tau do not enter the figure.

9 Sequencer
===========

rtl/sequencer.sv holds the conversion and test sequences. Every output is a state bit, so no
decode can glitch a phase on a state change, and in conversion mode trk_n is clk_s inverted, so
the sampling edge passes no register. The reset length is a parameter (5010 cycles in the
product, 4 in the test-mode benches).

The sequencer is judged by the row logic, the failures of two Icarus benches run by
tools/logic.tcl, and by the flow rows, as given below (the logic and flow benches of the CI run
of section 5.1, which make logic runs alone; the command
benches logic and flow of signoff/polder-hold.toml).

==========================  ===============================================================  =======
bench                       checks                                                           result
==========================  ===============================================================  =======
sequencer testbench         23 measurements around the model with the product's reset:       0 of
(sequencer_tb.sv)           reset length, ts and th counted exactly (ts 1 and 10, th 8 to    146196
                            512), tmx from track to the end of hold, trk following clk_s,    failed
                            codes out of range and starts during a measurement ignored,
                            mode changes in every phase, glitches, and the tester pins
                            preset to vcm and holding the input within 5 mV
reset test (reset_tb.sv)    eight sequencers from an unknown rst_n, every code with the      0 of
                            clock stopped and running, reset again in each phase; any x or   605960
                            z output fails                                                   failed
==========================  ===============================================================  =======

The flow (flow/flow.tcl) runs the kit's stock OpenROAD flow for ihp-sg13g2 with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, a 10 MHz clock and a 5 % derate, then times
the routed database with one library loaded at a time. The results are given below.

====================  ========  ========
figure                slow      fast
====================  ========  ========
worst setup slack     4.424 ns  4.644 ns
worst hold slack      0.391 ns  0.132 ns
slew, cap, fanout     0         0
====================  ========  ========

The routed sequencer has 0 routing markers, 0 antenna violations and 0 unrouted nets, 275 cells
and 4596 um2 at 37 % utilisation. In the CI run the flow took 160 s of wall time and 115 s of
CPU on two threads, beside the other benches. The slack figures use the platform's nominal RC.
The planted fault hold_count_short (the hold counter loaded one short) fails the row logic.

10 Layout
=========

Five leaves are drawn by Magic Tcl scripts with the kit's own device generators and a few shared
drawing procedures (layout/draw.tcl): layout/core.tcl draws bootswitch and caparray, and
layout/holdamp.tcl, cmfb.tcl and bias.tcl one leaf each (make layout). Every MOS is drawn as
ng fingers of w/ng, rppd gets the EXTBlock that Magic leaves out, and substrate ties keep every
N+ area outside a well within 20 um of a tie (LU.b). Every port and every net that a bench, a
branch file or a nodeset names inside a leaf is labelled in its top cell, and make check-nets
fails when one is missing from the extracted netlist. Each leaf is DRC clean in the kit's
KLayout deck, matches its schematic in LVS, and is simulated extracted (capacitance only) in
its own configuration and in every whole-circuit row. The picture below (tools/layout_png.py,
KLayout) shows bootswitch, caparray, holdamp, cmfb and bias from left to right.

.. image:: layout.png
   :alt: layout of the five drawn leaves

The table below gives each leaf's size, the schematic devices that LVS matches (layout dummies
with every terminal on one net are dropped) and its wiring capacitance (the CI run of section
5.1).

==========  =================  ==========  =======  ===================
leaf        size               area        devices  wiring capacitance
==========  =================  ==========  =======  ===================
bootswitch  96.4 x 29.2 um     2815 um2    13       127 fF
caparray    112.0 x 122.1 um   13675 um2   40       452 fF
holdamp     192.8 x 132.0 um   25455 um2   27       1399 fF
cmfb        72.0 x 96.1 um     6921 um2    15       185 fF
bias        142.1 x 68.0 um    9659 um2    9        413 fF
==========  =================  ==========  =======  ===================

Each leaf has the matching below.

==========  ==========================================================================================
leaf        matching
==========  ==========================================================================================
bootswitch  one switch, NMOS in one substrate-tie ring, each PMOS in a well ring of its own
caparray    eight 250 fF units common-centroid (p n n p over n p p n) in a ring of sixteen dummies on
            vss, top plates north on TopMetal2, bottom plates south on Metal4, the n side's switches
            mirrored from the p side's, PMOS on the summing nodes in n-wells on vcm, the output
            reset in switched n-wells with their two switches beside the axis
holdamp     input pair interdigitated ABBAABBA with end dummies in an n-well on tail, folding sinks,
            cascodes and PMOS sources and cascodes ABBA with their twins, bias mirrors beside the
            devices they feed, each differential rail flanked on both sides
cmfb        four sense units common-centroid (p n over n p) in a ring of twelve dummies, refresh and
            hold switches mirrored about the axis, the sense refresh in switched n-wells with their
            switches beside it, sense plates within 0.02 fF of each other
bias        xmn1 among xmn2 (B A B A A B A B) with end dummies, the three PMOS mirrors 1 2 3 3 2 1
            with end dummies, rppd with a dummy strip each side
==========  ==========================================================================================

The planted fault that leaves out the west substrate ties of caparray fails the kit's deck on
LU.b. LU.b and the wide-metal spacing rules are judged by that deck alone, as signoff/pending
states. Magic's own DRC reported 96 MIM.e markers on the first caparray, which the kit's
KLayout deck, the sign-off deck, does not report. Their cause has not been found.
