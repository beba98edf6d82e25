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
capacitor ratio. Every device on the amplifier's summing node has its far end on vcm, the node's
own potential in hold, so an off switch there sees about 0 V and the hold node does not leak.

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
   clk_s, clk --> sequencer (1.2 V) --trk, rst, tmx--> kit buffers --> phasegen (3.3 V)

The blocks are listed in the table below, each one subcircuit under spice/.

==========  =====================================================================================
block       content
==========  =====================================================================================
bootswitch  bootstrapped NMOS input switch, one per side, boost capacitor in cap_cmim
phasegen    level shifters from 1.2 to 3.3 V and the non-overlapping phases p1, p1e, p2, prst, ptm
caparray    4 x 250 fF cap_cmim per side, common-centroid with dummies, and the phase switches
holdamp     fully differential folded cascode, PMOS input, NMOS folding
cmfb        switched-capacitor common-mode feedback, refreshed in track, active in hold
bias        constant-gm reference with an rppd resistor and a start-up device
testmux     sg13_hv transmission gates from outp, outn to atp, atn in test mode
sequencer   rtl/sequencer.sv, conversion and test sequences with reset, ts and th counters
==========  =====================================================================================

3 Ports
=======

The IP has the ports below. Logic inputs are 1.2 V levels and analog ports sit on vdda.

===========  ===  ===================================================================
port         dir  description
===========  ===  ===================================================================
vdda, vss    -    3.3 V analog supply and ground
vddd         -    1.2 V logic supply (1.08 to 1.32 V)
vinp, vinn   in   input, vcm +- 0.45 V per side, 1.8 Vpp differential full scale
vcm          in   1.2 V reference, common mode of input and output
outp, outn   out  held output to the SAR, common mode vcm
atp, atn     out  test pins, the held output through the test mux in test mode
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
before clk_s rises and resets the outputs to vcm. In test mode clk_s must stay low, so that the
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

The table below gives every row of the sign-off at every corner that it names, as the worst
over its mismatch samples and swept loads. The rows and their limits are the specification's,
apart from the project rows sar_capture, reset_exit, overrange_recovery and noise_estimate, and
hold_error, the row of each drawn leaf alone. All figures come from one run, `bash .ci/run` (make
test) in a fresh clone of commit 2971479, which gave SIGNOFF PASS for all three configurations.
"Extracted core" means bootswitch and caparray extracted from their layout (capacitance only)
with the other blocks as schematics and their estimated wire loads. Units are those of the
limit.

.. include:: results.rst

The rows with samples were judged on five fixed-seed mismatch samples each: sfdr_mismatch gave
102.3 to 107.1 dB at typ and droop 0.0029 to 0.0039 mV at ff_hot. The phase margins are the
worst of the 2 pF and 10 pF loads, always the 2 pF load (pm_diff 83.0 deg at ff_cold, pm_cm
85.8 deg at ss_cold). The bias settles within 1 % before the end of the 10 us supply ramp at
every corner, so the startup figure is 0. Three planted faults were caught in the same run: the
bias without its start-up device fails startup (10 us), the hold counter one cycle short fails
logic (40 failed checks), and the n-side folding sink of the hold amplifier at 36u fails
function_typ (9.15 mV). A fourth, the caparray without its west substrate ties, fails the kit's
deck on LU.b in the caparray configuration.

The plot below shows the held differential output after a full-scale rising step at ss_cold,
the corner where the settle row is worst (161.7 uV), as its deviation from the value at 500 ns
with the 0.8 mV band from 400 ns (make plots, extracted core). The tail after 120 ns is the
absorption of the sampling capacitors. The step at 518 ns is the SAR opening its switch.

.. image:: settling.png
   :alt: held output deviation after a full-scale step, ss_cold

The plot below shows the spectrum of the 64 coherent held samples at ff_hot, the worst corner of
the sfdr row (99.2 dB, make plots, extracted core). The worst spur is the aliased third harmonic
at bin 29. The figures are taken at reltol 1e-4, which puts a numerical floor near 77 dB under
them. An earlier extracted ff_hot run at reltol 1e-5 gave the same 99.2 dB.

.. image:: spectrum.png
   :alt: spectrum of 64 held samples at ff_hot

Each block's shortest bench was also run once, outside CI, at the crossings of the
specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, and the passives skewed
against the transistors), on the schematic, by make crossings. Every row holds there, and
doc/corners.rst lists the figures. Two design targets of the blocks are missed, without
effect on any row:

- the bootswitch's largest device voltage exceeds vdda by up to 77 mV for under a nanosecond on
  the bench's 1 ns edges (3.66 V at ff_cold, bootswitch bench, extracted), which stands in
  signoff/pending as out of reach after three attempts;
- phasegen's non-overlap gaps are 1.72 to 1.83 ns at ff_cold (phasegen bench, `signoff sim
  signoff/polder-hold.toml phasegen --corner ff_cold`, schematic), under the 2 ns target, with
  no overlap of any phases, which also stands in signoff/pending.

The CI run took 25 min 50 s of wall time and 8979 s of user CPU on 8 cores, against the
specification's aim of 30 minutes.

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
total is the root sum of squares. Flicker noise below 1 kHz adds about 15 uV in quadrature by
an extrapolation of the density at 1 kHz, which was not simulated.

The table below gives the estimate at every corner (noise bench, the CI run of section 5,
extracted core). The project row noise_estimate
holds the total to the budget's target of 200 uV rms, against 508 uV rms of 10-bit quantisation
noise over 1.8 Vpp.

=======  ==============  =============  ==============
corner   track (uV rms)  hold (uV rms)  total (uV rms)
=======  ==============  =============  ==============
typ      89.5            92.0           128.4
ss_cold  75.4            77.0           107.8
ss_hot   98.9            100.6          141.1
ff_cold  82.7            85.9           119.2
ff_hot   108.4           112.3          156.1
=======  ==============  =============  ==============

The largest contributors at typ are the 200 Ohm sources and the top-plate switches in track,
and the amplifier's input pair and folding devices in hold. No device gave a negative or
undefined density, and the rppd resistors of the bias make their thermal and flicker noise.

7 Test mode and the tan d fit
=============================

In test mode (mode high) the sequencer runs one measurement for each rising edge of start. The
measurement has the phases below, in clk cycles of 100 ns. While no measurement tracks or
holds, the array sits in reset.

=======  ==================  ===========================================================
phase    length              state of the analog part
=======  ==================  ===========================================================
reset    5010 cycles         both plates of every Cs on vcm (prst), outputs reset to vcm
track    ts (1 to 10)        bottom plates on the input, outputs reset, test mux on (tmx)
hold     th (8 to 512)       flip-around, test mux on, the tester reads atp - atn
=======  ==================  ===========================================================

The reset lasts at least 500 us, so every absorption branch has relaxed (501.38 us from the
start's edge to the track in the sequencer testbench). The test mux is on from the start of
track, so the output reset presets atp and atn to vcm before the hold, and every hold drives the
tester's 10 pF from the same start. A start with ts outside 1 to 10, th outside 8 to 512, or
during a measurement is ignored, and both codes are latched with the start.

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
make testmode ... VIEW=transistors          the whole circuit at CORNER from the DC reset state, extracted
                                            core (benches/testmode.sp)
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
both views (make testmode, then make testmode VIEW=transistors).

===========  ========  ========  ==========  ==========
view         ts        th        held        held error
===========  ========  ========  ==========  ==========
model        100.0 ns  51.20 us  0.895640 V  -4360.0 uV
transistors  102.9 ns  51.20 us  0.895645 V  -4354.9 uV
===========  ========  ========  ==========  ==========

The transistors' track is 2.9 ns longer than the code's, because the phase generator's p1 falls
after the sequencer's edge. The read is at the end of the hold (20 ns before p2 falls on the
transistors).

make tandelta at typ fits the model's 56 readings (ts 1, 2, 5 and 10 cycles, th 8 to 512 cycles,
+-0.9 V) to tan d = 1.163e-3, -3.10 % against the bench value of 1.2e-3, with an intercept of
-448 uV. The same grid with the model's static error and droop set to 0, which leaves the five
branches alone, fits to the same tan d, so the whole departure from the law is the branches'
own. Five branches one a decade approximate the ln law only, and the departure depends on the
grid. The plot below (tools/plots.tcl) shows the exact five-branch law, with the charge shared
between Cs and the branches, over ten ts and seven th: the fit gives 1.151e-3, -4.05 %. On the
tan d bench's own reads (ts 100 ns, th 0.8, 3.2 and 12.8 us) the branches and the law agree to
about 0.1 %, and the transistors' fit is within 1.2 % at every corner (section 5).

.. image:: tand_fit.png
   :alt: tan d fit on the five-branch law over the tester grid

8 Model
=======

model/th_model.sv is a timed real-number SystemVerilog model of th_analog, with the same ports
and the phases of rtl/sequencer.sv as its events. For each side it holds the voltage vc across
the sampling capacitance Cs and the voltages v of five series R-C branches beside it (each
1.76e-3 of the unit capacitance, tau 10 ns to 100 us). Between events every branch is advanced
exactly, v += (vc - v)(1 - exp(-dt/tau)). In reset both plates sit on vcm (vc = 0), in track
vc follows vin - vcm, and in hold each side's charge Cs vc + sum Ck v is conserved, so the
charge that the branches take comes out of vc. The held output adds the amplifier's offset,
gain error and droop, and settles to the held value by slewing and then one pole. The outputs
are reset to vcm outside hold, and atp and atn follow them while tmx is asserted and keep the
end of the hold on the tester's 10 pF. Icarus runs the whole tester grid, 56 measurements with
the product's 500 us reset each, in about a quarter of a second.

The model bench (tools/model_check.tcl, a command bench of signoff/polder-hold.toml that lists
every leaf) runs three sets of simulations at the corner. Block runs give the parameters:
benches/model_cs.sp reads Cs and the unit capacitance by an AC run of the caparray, and
benches/model_hold.sp holds both levels in th_analog with the SAR load, the test mux and 10 pF,
its absorption branches settled at the level, for the static error, the droop, the slew rate and
the time constant. The tan d deck then runs on the transistors, and the model runs the same
sequence with the short reset. The figure model.match_ratio is the worst over the six reads of
the model's departure from the transistors' held error, divided by the larger of 10 % of that
error and 50 uV. The planted
fault holdamp_sink_mismatch (the n-side folding sink 36u against 40u) moves the bench's
offset_uv from +12.0 to -8429.9 uV (model parameter run at typ on a patched copy) and fails the row function_typ.

The table below gives the parameters and the figure at the three corners of the row model
(model bench, the CI run of section 5, extracted core).

=======  =======  ===========  ===========  ========  ===========  ================  =============  ===========
corner   Cs (fF)  branch (fF)  slew (V/us)  tau (ns)  offset (uV)  gain error (ppm)  droop (uV/us)  match_ratio
=======  =======  ===========  ===========  ========  ===========  ================  =============  ===========
typ      1003.4   1.758        4.37         30.7      12.0         -203              0.004          0.124
ss_cold  1102.2   1.932        3.31         34.0      8.5          -182              0.000          0.147
ff_cold  904.1    1.583        4.53         25.6      17.1         -231              0.000          0.133
=======  =======  ===========  ===========  ========  ===========  ================  =============  ===========

The six reads at typ are given below, transistors against model.

======  =======  ==============  =========  =====
level   th       transistors     model      ratio
======  =======  ==============  =========  =====
+0.9 V  0.8 us   -1.6486 mV      -1.6690    0.124
+0.9 V  3.2 us   -2.6011 mV      -2.5883    0.049
+0.9 V  12.8 us  -3.4967 mV      -3.4778    0.054
-0.9 V  0.8 us   +1.6741 mV      +1.6930    0.113
-0.9 V  3.2 us   +2.6266 mV      +2.6123    0.054
-0.9 V  12.8 us  +3.5223 mV      +3.5019    0.058
======  =======  ==============  =========  =====

The model's first read is the largest departure, because its track lasts exactly the code's
100 ns while the transistors' track is about 103 ns. Settling is complete long before the first
read at 0.8 us, so slew and tau do not enter the figure.

9 Sequencer
===========

rtl/sequencer.sv holds the conversion and test sequences. Every output is a state bit, so no
decode can glitch a phase on a state change, and in conversion mode trk_n is clk_s inverted, so
the sampling edge passes no register. The reset length is a parameter (5010 cycles in the
product, 4 in the test-mode benches).

The sequencer is judged by the row logic, the failures of two Icarus benches run by
tools/logic.tcl, and by the flow rows, as given below (make logic, which runs the command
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
and 4596 um2 at 37 % utilisation. The flow took 83 s of wall time and 101 s of CPU on two
threads. The slack figures use the platform's nominal RC. The planted fault
hold_count_short (the hold counter loaded one short) fails the row logic.

10 Layout
=========

The core, one bootswitch and the caparray, is drawn by one Magic Tcl script (layout/core.tcl,
make layout) with the kit's own device generators, every MOS as ng fingers of w/ng. Both leaves
are DRC clean in the kit's KLayout deck and match their schematics in LVS, and every bench runs
them extracted (capacitance only). The picture below (tools/layout_png.py, KLayout) shows
bootswitch on the left and caparray on the right.

.. image:: core_layout.png
   :alt: core layout, bootswitch and caparray

The cells have the sizes below (signoff run of their configurations).

==========  =================  =========  =======  ==================
cell        size               area       devices  wiring capacitance
==========  =================  =========  =======  ==================
bootswitch  96.4 x 29.2 um     2815 um2   13       127 fF
caparray    112.0 x 120.5 um   13496 um2  36       396 fF
==========  =================  =========  =======  ==================

The caparray places its eight 250 fF units common-centroid (p n n p over n p p n) inside a ring
of sixteen dummy units tied to vss. The top plates leave north on TopMetal2 and the bottom
plates south on Metal4. The top-plate switches sit north of the array and the flip,
output-reset and reset switches south, with the n side mirrored from the p side. Substrate ties
keep every N+ area within 20 um of a tie (LU.b), and the planted fault that leaves out the west
ties of caparray fails the kit's deck on LU.b. LU.b and the wide-metal spacing rules are judged
by that deck alone, as signoff/pending states.
