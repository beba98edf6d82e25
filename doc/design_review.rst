.. ============================================================================
.. design_review.rst    findings of the plan review and their cover
.. ============================================================================

==========================
polder-hold design review
==========================

1 Scope
=======

The plan was reviewed before design by reviewers who had no part in it, working concrete cases
by hand against the specification. A second reading of the plan added cases S1 to S3. The whole
circuit, its benches and its waveforms were then read at the typical corner, which gave V1 to
V6, and the layout step was read against the netlists and the kit's Magic generators before it
was drawn, which gave V7 to V11. Once every row of the specification stood, the finished design
was reviewed again with runs on copies of the project (W1 to W8), and the changed plan was read
once more against the netlists (P1 to P4). Building the changes gave D1 to D5. The design with
its five drawn leaves was then reviewed with runs on copies (E1 to E5), and its changed plan
read by hand (Q1 to Q4), with a row for CI's time (C1). E2, E4 and Q3 were built after the
others. A run of the test mode across the end of its hold gave T1. Each finding is listed with
its failing case, severity, fix and the test or run that covers it. Figures in the failing
cases of R1 to S3 and Q1 to Q4 are the reviewers' hand calculations or the runs that they name,
those of V1 to W8, D1 to D5, E1 to E5, C1 and T1 come from the runs named there, and figures in
the last column come from the named bench. "Extracted core" marks a run with bootswitch and
caparray extracted from their layout and the other blocks as schematics, "five leaves
extracted" one with bootswitch, caparray, holdamp, cmfb and bias extracted and phasegen and
testmux as schematics. "The final CI run" is the run that the datasheet's section 5 names.

2 Findings
==========

The table below lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The test-mode bench would count the 5010-cycle reset before each level, about 150 minutes
       a corner.
     - serious
     - Test-mode benches start from the relaxed state (every absorption branch at 0 V) and use a
       sequencer build with a 4-cycle reset. Each level runs on its own copy of the circuit,
       side by side in one 14.3 us transient, since d_cosim runs one Icarus per ngspice session.
     - tand bench (build/rtl/sequencer_short.vvp), err_pct 0.91 % at typ, extracted; full
       reset length: sequencer testbench (benches/logic/sequencer_tb.sv, row logic), shortest
       reset 501.38 us
   * - R2
     - The hold configuration has no DC path at the summing or sense nodes, so the phase margin
       bench could solve a railed state.
     - serious
     - Bench-only DC paths open above 1 kHz; the bench prints the operating point's output
       common mode and fails beyond 20 mV.
     - pm bench, op_cm_mv (2.9 mV at typ, with the real bias)
   * - R3
     - A +FS hold reached from a discharged state leaves the 10 us and 100 us branches charging,
       0.37 to 0.53 mV of droop.
     - serious
     - The droop bench starts from an operating point that tracks +FS.
     - droop bench at ff_hot with 5 mismatch samples
   * - R4
     - A fit through the origin reads a level-dependent offset as slope (+7.8 % for 0.1 mV).
     - serious
     - The fit has an intercept.
     - tests/tandelta.test offset-1
   * - R5
     - The noise budget left out the hold-phase kT/(beta C).
     - minor
     - Budget restated with a 200 uV rms target.
     - noise bench (benches/noise.sp), a .noise estimate held to the target by the project
       row noise_estimate at every corner (datasheet, section 6)
   * - R6
     - Five branches, one a decade, follow the ln law only within -3.3 % over the tester grid.
     - minor
     - Synthetic fit tests use the law itself; make tandelta reports both.
     - tests/tandelta.test law-1, law-2; make tandelta (model readings at typ: -3.10 % against
       the law, 0.00 % against the branches alone); the exact five-branch law over ten ts and
       seven th gives -4.05 % (tools/plots.tcl, doc/tand_fit.png)
   * - R7
     - The tester's 10 pF floats between holds and starts a hold up to 0.9 V from its target.
     - serious
     - tmx is asserted from the start of track, so the output reset presets atp and atn to vcm.
     - rtl/sequencer.sv; tand bench prints preset_mv
   * - R8
     - A reset of exactly 5000 cycles is a few ns short of 500 us.
     - minor
     - 5010 cycles.
     - rtl/sequencer.sv parameter; sequencer testbench measures every reset (row logic)
   * - R9
     - Bridges at their defaults pass x through a 1 ns edge, so a flop clocks twice.
     - minor
     - adc_bridge with one threshold at vddd/2, dac_bridge high at vddd, delays and edges set.
     - spice/th_top.spice; the tand bench prints ts_ns and th_us in analog time
   * - R10
     - Codes out of range and a start during a measurement are undefined; the fit turns ts = 0
       into Inf.
     - minor
     - The sequencer ignores such a start; the fit rejects ts or th at or below 0.
     - tests/tandelta.test zero-1; sequencer testbench cases for ts 0, 11 and 15, th 0, 7,
       513 and 1023, starts during a measurement and mode changes (row logic)
   * - R11
     - An input at vdda per side kicks the hold node below vss and leaves about 2.5 mV of memory.
     - minor
     - Ports table states the survival rule.
     - overrange bench, project row overrange_recovery at every corner (1.68 to 1.90 mV,
       extracted core)
   * - S1
     - A bias that never starts passes the start-up row, because the final value it settles to
       is the dead state.
     - serious
     - The 1 % band is taken around the conducting operating point at the same corner, whose
       bias current must lie in 7 to 14 uA. The bench loads the bias with the real hold
       amplifier, judges the amplifier's own cascode bias too, and fails when the end of the
       ramp is not within 1 % of the operating point.
     - startup bench (settle_us and its failure branch), run at every corner by make test
   * - S2
     - The SAR samples on the edge that resets the held output, so a late SAR switch captures
       vcm.
     - serious
     - The SAR must open its sampling switch between 500 and 540 ns into hold (datasheet, section 3).
       The bench load samples on its bottom plates, opens at 518 to 520 ns, and the function
       bench reads its captured voltage.
     - function bench, sar_err_mv, held to 3.5 mV by the project row sar_capture (0.96 mV at
       typ)
   * - S3
     - In test mode a SAR following clk_s reconnects a 2 pF capacitor at vcm every microsecond
       during the measured hold.
     - serious
     - clk_s must be held low throughout test mode (datasheet, section 3), so the SAR load stays
       connected. The tand bench holds clk_s low and keeps its SAR load sampling throughout.
     - tand bench
   * - V1
     - The hold bench stood in transmission gates for the bootswitches, an ideal 10 uA source
       for the bias and ideal pulses for the phases, so it judged neither switch nor bias.
     - serious
     - The hold bench drives the real bootswitches, phasegen from a 1.2 V bench clock and the
       real bias into caparray, holdamp and cmfb in flip-around, with the SAR load, and reads
       full-scale DC of both polarities 500 ns into hold. Two short decks around one shared
       include serve the two analog configurations.
     - hold bench, row hold_error of signoff/bootswitch.toml and signoff/caparray.toml at every
       corner (0.88 to 0.98 mV on the extracted leaf)
   * - V2
     - With an input at vdda the bootswitch's gate-discharge cascode xmgd1 saw 3.71 V drain to
       source for about 1 ns at turn-off, 0.41 V over vdda (bootswitch bench, typ, schematic).
     - minor
     - A follower xmgc holds the cascode node at the lower of vdda and g - Vth while the gate
       falls, so xmgd1 sees at most 3.28 V at ff_cold (3.6 V supply). The bench's worst device
       pair still exceeds vdda by 47 to 77 mV on its 1 ns input and clock edges. A third
       attempt widened xmx to 8 um and doubled the discharge path, which cut the cascode node's
       turn-on overshoot from 36 to about 15 mV and the gate's dip under the input's 1 ns fall
       from 47 to 14 mV, but left clock feedthrough onto pg as the worst pair (3.624 V at
       ff_cold, schematic, not drawn). The item stays in signoff/pending as out of reach with
       its best figure.
     - bootswitch bench, vmax_dev_v at ff_cold and ss_hot (3.91 V before at ff_cold, schematic;
       after, 3.66 V at ff_cold and 3.08 V at ss_hot, extracted)
   * - V3
     - SFDR fell from 97.1 dB at typ to 77.4 dB in the worst of five mismatch samples at reltol
       1e-4. With reltol 1e-5 the same seeds gave 98.8 dB at typ and 99.4 to 107.0 dB over the
       samples (schematic), so the 77.4 dB was the solver's, and the CI figure has a numerical
       floor near 77 dB.
     - minor
     - CI keeps reltol 1e-4, since reltol 1e-5 doubles the CPU time. The floor is stated here
       and in the datasheet, and the worst corner was rerun once at reltol 1e-5 on the extracted
       core.
     - sfdr bench at ff_hot, extracted: 99.2 dB at reltol 1e-5, equal to the CI figure of
       99.2 dB at reltol 1e-4
   * - V4
     - The start-up bench's window for the conducting state (7 to 14 uA) sat 4 % under the bias
       current at ss_cold (7.29 uA), so one mismatch draw or the extracted view could fail a
       bias that starts.
     - minor
     - The window spans the corners' spread widened by six mismatch sigmas, 6.8 to 14.5 uA,
       far above the dead core's few nA.
     - startup bench at every corner; the planted fault bias_no_startup (start-up device left
       out) fails the startup row
   * - V5
     - The overrange memory run (R11) and the crossings of the ranges had not been run.
     - minor
     - The overrange bench is a project row. make crossings runs each block's shortest bench at
       the four crossings and writes doc/corners.rst.
     - overrange bench, row overrange_recovery (1.68 to 1.90 mV, extracted core); make
       crossings, in which every row holds at the four crossings and the bootswitch misses its
       vmax_dev_v target as in V2 (doc/corners.rst, schematic)
   * - V6
     - The extreme corners of sfdr had not been run. Run once at review on the schematic without
       mismatch: 106.9 dB at ss_cold, 105.8 dB at ss_hot and ff_cold, 99.6 dB at ff_hot.
     - serious
     - The sfdr row runs at every corner in CI, and sfdr_mismatch at typ over five samples.
     - sfdr bench at every corner and five samples, extracted (datasheet, section 5.1)
   * - V7
     - The branch files and nodesets name hierarchical nodes that were never checked, ngspice
       takes an unknown name as a new node, and the hold bench's blocks sit at its top level,
       where the whole-circuit branch file does not fit.
     - serious
     - The hold bench has its own branch file from tools/da_gen.tcl. Every net that a branch
       file or nodeset names inside a drawn leaf is labelled in its top cell, and
       tools/net_check.tcl fails when such a name is missing from the extracted netlist.
     - make check-nets in make test (76 names, 32 inside drawn leaves, none missing);
       tests/net_check.test
   * - V8
     - The analog configurations would run the hold bench under ngspice's default options,
       without the settings and nodesets that the whole circuit needs.
     - serious
     - signoff/spice.toml holds the options and is included by all three configurations. The
       hold bench carries its own nodesets.
     - hold bench at ss_cold in each analog configuration, extracted (0.886 mV bootswitch,
       0.884 mV caparray)
   * - V9
     - The schematics give w as the total width split by ng, while the kit's Magic generator
       draws nf fingers each w wide and ignores ng.
     - serious
     - layout/core.tcl draws every MOS as nf = ng fingers of w/ng.
     - lvs of both analog configurations; finger counts in the extracted netlists equal ng
   * - V10
     - A drawn mirrored pair would fail LVS against the one-switch bootswitch, and caparray's
       ports p1b, p1eb and prstb connected to nothing, so the cell could not be extracted.
     - serious
     - bootswitch is drawn as one switch, and the three ports left caparray before it was drawn.
     - lvs and pex of both analog configurations
   * - V11
     - Ten sfdr runs of about 680 s CPU take two waves on 8 cores before extraction adds devices,
       and the configurations ran one after another.
     - serious
     - The configurations run side by side. One extracted sfdr run takes 791 s of CPU and one
       tand run 111 s (typ), and CI's wall and CPU time are recorded in the datasheet.
     - a CI run of 27 min 48 s of wall time and 9762 s of user CPU on 8 cores (core extracted);
       datasheet, section 5.8
   * - W1
     - In the test-mode reset and idle, p1 and p2 were low, so the output reset, the CMFB refresh
       and the flip were open while prst tied both amplifier inputs to vcm. With about 1 mV of
       offset planted in a copy (one folding sink 1 % narrow), a 20 us reset left outp at
       2.869 V, outn at 2.873 V and cmc at 0.867 V (ss_cold).
     - serious
     - po (p1 or prst) drives the output reset and the CMFB refresh, so the amplifier rests in
       its track state through the reset and idle.
     - make reset-rail (tests/cases/reset_rail.patch, ss_cold, schematic): from outputs railed
       at 2.87 V, with the offset planted and a 20 us reset, outp 1.19989 V, outn 1.19998 V and
       cmc 0.888 V 100 ns before track; tan d 1.2312 % against 1.2313 % unpatched
   * - W2
     - The bootswitch's stress figure came from a bench with ideal clocks and no bulk pairs.
     - serious
     - The stress probe: every sg13_hv device of the whole circuit, driven by phasegen's own
       phases at ff_cold with the input at full scale, at vss, at vdda and split to the rails.
       Gates are judged against their channel and drains against sources, held to vdda; the
       boosted devices' gate-to-bulk and the boosted node's junctions are printed.
     - make stress (benches/stress.sp, probe written by tools/stress_gen.tcl, schematic):
       bootswitch 3.69 V gate to channel and 3.76 V drain to source, boosted gate 7.02 V;
       signoff/pending rows bootswitch-overstress, summing-node-overrange and device-overstress
   * - W3
     - After a channel change the slow absorption branches start discharged, which the droop
       row, read from a settled full-scale input, does not show (0.37 to 0.53 mV by the budget).
     - medium
     - Open, left for later work: the case is to run on the model and once on the transistors
       beside the droop row.
     - none yet
   * - W4
     - The README and datasheet named one commit for every figure, though the model and its
       benches changed after it, and the model's tester releases reset and start about 180 ns
       later than the tan d deck.
     - medium
     - Every figure of the datasheet names its run and view. Both test-mode runs wait in the
       relaxed reset state, where nothing evolves, and read from their own sample time, so the
       reads do not depend on the start time (datasheet, section 8).
     - the final CI run (datasheet, section 5) and the make targets named beside each figure
   * - W5
     - phasegen's gaps were 1.72 to 1.83 ns at ff_cold against its 2 to 4 ns target, and 4.04 ns
       at ss_hot. A MOS delay spreads about 2.5 times from ff_cold to ss_hot, the window 2 times.
     - medium
     - Three attempts, recorded in the design failures. The third, an rppd into a cap_cmim for
       each delay, met the window at every corner but left operating points of the whole
       circuit unsolvable in ngspice, so the slow pairs stay and the target is listed as out of
       reach.
     - phasegen bench at every corner (schematic): gaps 1.72 to 4.65 ns, no overlap;
       signoff/pending row phasegen-gap
   * - W6
     - The README repeated the datasheet (ports, SAR rules, solver floor, CI time).
     - minor
     - The README keeps what the IP is, its diagram, its results, set-up and test, and links.
     - README.md
   * - W7
     - The first cut's summing nodes carried NMOS switches, so the leak of the study of TID
       failures in SAR ADCs (1.5 MOhm) across them cost 9.95 mV at typ and 9.28 mV at ss_hot,
       as the summing nodes step 0.34 V off vcm for about 45 ns at the start of hold.
     - serious
     - The top-plate and test-reset switches on the summing nodes are hv PMOS in an n-well on
       vcm, driven by p1eb and prstb. The tid bench puts the leak across every NMOS that is off
       in hold on the signal path (D2 moved the rest of them to PMOS).
     - tid bench, project row tid_error at typ and ss_hot: 1.11 mV at typ and 1.88 mV at
       ss_hot (final CI run, five leaves extracted); the first cut with the leak across its NMOS
       off in hold, summing-node switches included, 24.07 mV at typ and 23.30 mV at ss_hot
       (46ae6fd, schematic)
   * - W8
     - pm.sp and bootswitch.sp put no absorption branches on their cap_cmim.
     - medium
     - Both benches include branch files from tools/da_gen.tcl, which now also takes a top-level
       cap_cmim as a root.
     - benches/da_pm.inc, benches/da_bootswitch.inc; tests/da_gen.test root-1
   * - P1
     - The stress probe held gate-to-bulk to vdda, which the bootstrapped devices exceed by
       design (4.95 V at typ with full scale, 7.2 V with the input at vdda).
     - serious
     - Gates are judged against their channel; the boosted devices' gate-to-bulk is printed.
     - make stress: gate_bulk_max_v 7.02 V (xms), printed
   * - P2
     - phasegen and testmux configurations need locked limits of their own, and the tand row
       barely depends on the mux.
     - serious
     - phasegen and testmux stay schematic in this step.
     - signoff/polder-hold.toml (five layout keys)
   * - P3
     - CI already took 34 minutes, and each leaf that joins the whole-circuit configuration
       lengthens sfdr, tand and the model bench.
     - serious
     - One sfdr run with the five leaves extracted was timed before their layout keys went in,
       and CI's wall and CPU time are recorded in the datasheet.
     - sfdr at typ with five leaves extracted, five mismatch samples beside it: 1320 s of CPU a
       run (791 s with the core alone); the final CI run (datasheet, section 5)
   * - P4
     - po built after the latch overlapped p2 at reset entry for about three stage delays and
       dropped for about 1 ns at reset exit.
     - serious
     - po is a phase of the non-overlap latch, (trk or rst) and not p2 in one gate followed by
       p1's NOR2 with the delayed p1e, and p2 waits on po.
     - phasegen bench at every corner (signoff sim at commit 22c6dec): overlap 0,
       gap_2o_reset_ns 1.95 to 4.38 ns, po_exit_min_v at vdda
   * - D1
     - The plan takes the top-plate PMOS's early edge as p1eb rising through vcm + \|Vtp\|
       (1.9 V). A PMOS whose source and n-well sit on vcm conducts only while its gate is below
       vcm - \|Vtp\|, so it opens as p1eb passes about 0.5 to 0.7 V (DC run of 20u/0.45u at typ:
       under 0.1 uA above 0.7 V).
     - minor
     - The phasegen bench takes the early edge, and the gap to p2's fall, at p1eb = 0.7 V, the
       highest vcm - \|Vtp\| of the corners.
     - phasegen bench at every corner (signoff sim at commit 22c6dec): lead_p1e_ns 2.47 to
       5.52 ns
   * - D2
     - With the summing nodes on PMOS, the tid bench still gave 5.01 mV at typ and 5.49 mV at
       ss_hot. The leaks across the bottom-plate reset, the output reset and the CMFB sense
       refresh each added about 1.3 mV, since the loop holds the output only to about
       1/(gm beta), 2 kOhm.
     - serious
     - Those switches are PMOS too: output reset and sense refresh in an n-well on vcm (pob),
       the bottom-plate reset in an n-well on vdda (prstb), since the bottom plates reach vdda
       with an overrange input.
     - tid bench: 1.15 mV at typ and 1.60 mV at ss_hot (schematic, with the rppd delays of the
       third phase-gap attempt), equal to the function bench; final CI run 1.11 mV and
       1.88 mV
   * - D3
     - With only PMOS on the summing nodes nothing clamps them below vss: with both inputs at
       vdda they sit near vcm - 2.4 V in hold, and the off PMOS there see 5.24 V gate to drain.
     - serious
     - Open. A junction clamp to vss would still leave 4.2 V.
     - make stress; signoff/pending row summing-node-overrange
   * - D4
     - The phase generator with po had no DC operating point in ngspice in the track and reset
       states (every node NaN), so no bench of the whole circuit started.
     - serious
     - p2 waits on po alone, which keeps a three-high PMOS stack, po's gate has its parallel
       PMOS pair at vdda, and every bench that instantiates phasegen starts its stack nodes with
       a nodeset (design failures).
     - every whole-circuit and hold bench at every corner in the final CI run, and make stress
   * - D5
     - The final CI run gave sfdr 71.3 dB at ss_hot and 71.5 dB at ff_hot (aliased third
       harmonic), against 106.9 to 107.0 dB at the cold corners and typ, and function 1.89 mV
       hot against 1.11 mV. The PMOS that follow the outputs in hold (the output reset and the
       CMFB sense refresh, n-wells on vcm) forward-bias their drain junction by up to 0.45 V at
       full scale, which leaks exponentially in the signal at 125 C. On the function bench at
       ss_hot (schematic): 1.60 mV as built, 1.38 mV with the output reset at 10u instead of
       60u, 1.25 mV with the sense refresh's n-well on vdda.
     - medium
     - The n-wells of the output reset and the sense refresh are switched (E1).
     - sfdr and function rows in the final CI run (E1)
   * - E1
     - The output reset (xmrp, xmrn) and the CMFB sense refresh (xmrsp, xmrsn) sit in n-wells on
       vcm while their drains follow the outputs, so full scale forward-biases them by 0.45 V:
       sfdr 71.26 dB at ss_hot and 71.51 dB at ff_hot against 107 dB elsewhere (CI run of
       22c6dec). A sense refresh with its n-well on vdda reads 16.3 MOhm at ss_cold.
     - serious
     - Each of the four n-wells is switched by two 2u PMOS of its own: to vcm through a PMOS in
       the well, gated by pob, and to vdda through a PMOS gated by po. caparray gains the port
       po, and caparray and cmfb are redrawn with the wells apart. The wells' junctions to the
       substrate, which neither the model nor the extraction carries, are estimated at 45 fF
       and 30 fF in th_analog and the hold bench.
     - final CI run: sfdr 96.30 dB at ss_hot and 94.78 dB at ff_hot, function
       1.15 mV at ss_hot; sfdr bench at ss_hot, schematic: 95.7 dB against 75.8 dB; at
       ss_cold (function bench, schematic) the wells reach vcm within 1 mV 20 ns into track and
       the outputs end track 0.1 mV from vcm as before, function 1.1457 mV against 1.1451 mV;
       caparray and cmfb configurations (DRC, LVS, hold_error and pm_cm)
   * - E2
     - With both inputs at vdda the summing nodes sit at -1.63 V in hold at ff_cold, so the off
       PMOS there (xmztn, xmtn), gates at vdda, see 5.24 V (make stress, commit 0c7fb97). A
       junction clamp to vss alone leaves 4.2 V.
     - serious
     - The gates of the four summing-node PMOS rise only to a gate rail at vcm + (vdda - vcm)/4
       (gaterail: an rppd divider from vdda to vcm, 8 pF of cap_cmim), through p1eb and a new
       prstb_sum from final stages on the rail in phasegen. prstb keeps its full swing for the
       bottom-plate reset, whose drains reach vdda. caparray gains the port prstb_sum and is
       redrawn. The bottom-plate reset (3.86 V, from the plates' dip below vss at the start of
       a hold) stays open in signoff/pending, since a series pair that held it to 2.07 V left
       three of CI's operating points unsolvable (design failures).
     - make stress at commit 44b1523 (ff_cold, schematic): summing-node gates 3.13 V to their
       summing node (lowest summing node -1.32 V); phasegen bench at the five corners and the
       two crossings (schematic, commit 44b1523): gate 75 to 231 mV above a summing node at
       vcm + 0.34 V, rail dip 27 to 45 mV at p1eb's edge, lead_p1e 2.40 to 5.49 ns; startup,
       overrange_recovery and power rows in the final CI run
   * - E3
     - phasegen's slow 0.5u/2u pairs drive the latch's 10u and 6u gates, so p2_d reaches
       -1.28 V at every track-to-hold edge and po_d -1.39 V at test-mode reset entry (4.88 V on
       xmf8, 4.99 V on xmf4, ff_cold), a mode that the stress probe never ran.
     - serious
     - The stress probe runs the test-mode reset's entry and exit after its conversion holds.
       Starved delay stages with a capacitor to vss and a buffer into the latch were built three
       ways, and the best (4.24 V) left seven operating points of CI unsolvable (design
       failures), so phasegen keeps its slow pairs and the item stands open.
     - make stress (ff_cold, schematic, commit 0c7fb97): phasegen's worst device 4.99 V (xmf4) at test-mode reset entry and 4.88 V (xmf8) in conversion; signoff/pending row device-overstress
   * - E4
     - The tid bench left out the test mux's NMOS (2.41 mV at typ, 3.02 mV at ss_hot with them)
       and held its input still through hold, so the leak across the input switch saw about
       0 V (2.94 mV at typ with the input moving 20 ns into hold).
     - serious
     - The tid bench counts 1.5 MOhm across the input switches, the test mux's NMOS and the cmc
       refresh, with the input moving to its next level 20 ns into each hold; the function
       bench keeps its levels, from the same sources. With every leak counted the design gave
       4.27 mV at typ and 4.66 mV at ss_hot (extracted), so the amplifier was enlarged (Q3).
     - tid_error in the final CI run: 2.46 mV at typ and 2.53 mV at ss_hot
   * - E5
     - The project stated that only PMOS touch the held charge and the output, that the tid
       bench covers every NMOS off in hold, and wrong causes for the stress of phasegen, cmfb
       and testmux, for the overrange row and for po's delay.
     - minor
     - README, datasheet sections 1, 5.2 and 5.3, benches/tid.sp, the comments of the rows
       tid_error and overrange_recovery, and phasegen's comment on po are corrected.
     - read against the netlists and the stress probe's table (datasheet, section 5.3)
   * - Q1
     - A unit inverter after each slow pair still leaves p2_f at 3.93 V, and the plan's target
       for phasegen (no node beyond the rails by more than a junction drop) passed it.
     - serious
     - phasegen's bench prints its own devices' worst gate-to-channel and drain-to-source
       voltages against vdda, in conversion and through two resets, from a probe that
       tools/stress_gen.tcl writes (benches/stress_phasegen.inc). The starved stages of E3
       were judged by it.
     - phasegen bench at ff_cold (schematic, commit 0c7fb97): 4.88 V (xmf8) in conversion and
       4.99 V (xmf4) through the resets; with the starved stages (commit 7662230) 4.23 V, on
       the level shifters' loads; signoff/pending row device-overstress
   * - Q2
     - With the inputs split to the rails the outputs dip below vss while p2b and ptmb sit at
       vdda (cmfb's xmhnp, the mux's xmpn, caparray's xmfnp), and the new well switches hold
       vdda gate to drain through every hold.
     - medium
     - The well switch to vcm is a PMOS, 2.46 V against 3.62 V for the NMOS first drawn. The
       other devices are listed with their attempts.
     - make stress (ff_cold, schematic, commit 0c7fb97): cmfb 3.96 V (xmhpp), testmux 3.71 V (xmpn), the well switches to vdda 3.64 V (xmwsp), and in a per-device listing of the same bench at ab9db0b xmfnp 3.81 V and xmrp 3.70 V; signoff/pending row device-overstress
   * - Q3
     - The tid terms add to about 4.6 mV at ss_hot (schematic) against 3.5 mV, and doubling the
       pair raises gm beta only 1.78 times. The bench's SAR load resets its top plate through an
       NMOS, the study's own failing device.
     - serious
     - The SAR load's top-plate reset is a PMOS whose n-well is on vcm during the reset and on
       vdda otherwise, and the datasheet's SAR interface rules forbid an NMOS on the SAR's top
       plates. holdamp's pair is 240u/0.4u on a 240 uA tail (70u and 80u folding sinks), chosen
       from a sweep of 1/(gm beta) against tail current and width; the amplifier draws 341 uA
       against its 350 uA target, and holdamp is redrawn. A series-shunt input switch, run as a
       resistor stand-in, took tid from 2.53 to 2.47 mV and was not built.
     - terms at ss_hot (tid bench copies, schematic): input switches 1.95 to 2.61 mV, mux
       1.43 mV, cmc refresh 0, NMOS SAR reset 1.43 mV; 1/(gm beta) at ss_hot 2.37 to 0.99 kOhm
       (pm deck copy, holdamp extracted); final CI run: tid_error 2.46 and 2.53 mV,
       pm_diff 67.70 deg and pm_cm 83.38 deg at 2 pF (82.95 and 88.48 at 10 pF), power 1.23 mW
   * - Q4
     - At CI's reltol 1e-4 a held value can move by about 90 uV, a floor near 77 dB, so CI
       cannot show the switches' -78 dBc budget at the hot corners.
     - medium
     - make sfdr-precise runs sfdr at ss_hot, ff_hot and typ with two mismatch samples at
       reltol 1e-5 (signoff/spice.toml's variable reltol, set with -D), each in its own folder.
     - make sfdr-precise at commit 0c7fb97: 98.78 dB at ss_hot, 91.78 dB at ff_hot, 102.06 and
       101.72 dB in the typ samples; the nominal typ run found no operating point at reltol
       1e-5 (signoff/pending row sfdr-precise-typ)
   * - C1
     - CI took 43.5 minutes and 19,490 s of user CPU (CI run of ec136d7). A whole-circuit run
       spent about 2,000 time points a microsecond, a third of them because ngspice drops trtol
       to 1 beside XSPICE devices.
     - serious
     - xtrtol 7 restores the usual trtol, and the whole-circuit transients bound the step at
       10 ns between their edges. Every figure stays within the solver's floor at its row's
       tightest corner (datasheet, CI time). Joining the extracted leaves' parallel fingers
       halved the CPU again but lost an operating point, and was not kept (design failures).
     - signoff sim at commit 0c7fb97 with and without the settings, five leaves extracted:
       function at ss_hot 138.9 s to 84.0 s of CPU, 1.1513 to 1.1518 mV; sfdr at ss_hot
       1104.1 s to 609.0 s, 96.24 to 96.30 dB (datasheet, CI time); final CI run: 23 min 0 s of
       wall time and 10,094 s of user CPU
   * - T1
     - The documents never said when the tester may read atp - atn. The clk edge that ends the
       hold opens the test mux 2.09 ns later at typ (1.87 ns at ff_cold), and the mux's charge
       then steps atp - atn by about 2 mV with the sign of the level, which the tester's 10 pF
       keep. A 12.8 us read at the end of a 128-cycle hold falls after that edge, and with the
       other reads inside their holds the fit gives a negative tan d. No bench of the project
       read across the end of the hold.
     - medium
     - The datasheet's ports and section 7 require every read inside the hold, before the clk
       edge that ends it, so a read at TH needs a hold of TH/100 ns + 1 cycles and the 51.2 us
       point is read in the last cycle of a 512-cycle hold with the time read as th_s. make
       testmode VIEW=transistors prints the read window, the mux's opening, p2's fall and the
       pins' step after the hold. Section 8 says that the model leaves the step out.
     - make testmode VIEW=transistors TS=100n TH=12.8u at typ, ss_cold and ff_cold and +-0.9 V
       (commit 747a7bc, five leaves extracted): mux opens 1.87 to 2.33 ns after the edge, step
       1.73 to 2.21 mV; make tandelta on readings of single holds of 9, 32 and 128 cycles at
       typ: 1.2033e-3 with every read inside, -1.92e-4 with the 12.8 us read after its hold
       (datasheet, section 7)
