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

@@RESULTS@@

6 Noise
=======

@@NOISE@@

7 Test mode and the tan d fit
=============================

@@TESTMODE@@

8 Model
=======

@@MODEL@@

9 Sequencer
===========

@@SEQUENCER@@

10 Layout
=========

@@LAYOUT@@
