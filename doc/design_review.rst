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
circuit, its benches and its waveforms were then read at the typical corner, which gave V1 to V6,
and the layout step was read against the netlists and the kit's Magic generators before it was
drawn, which gave V7 to V11. Each finding is listed with its failing case, severity, fix and the
test or run that covers it.
Figures in the failing cases of R1 to S3 are the reviewers' hand calculations, those of V1 to
V11 come from the runs named there, and figures in the last column come from the named bench.
"Extracted" marks a run with bootswitch and caparray extracted from their layout and the other
blocks as schematics.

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
     - The SAR must open its sampling switch between 500 and 540 ns into hold (README, ports).
       The bench load samples on its bottom plates, opens at 518 to 520 ns, and the function
       bench reads its captured voltage.
     - function bench, sar_err_mv, held to 3.5 mV by the project row sar_capture (0.96 mV at
       typ)
   * - S3
     - In test mode a SAR following clk_s reconnects a 2 pF capacitor at vcm every microsecond
       during the measured hold.
     - serious
     - clk_s must be held low throughout test mode (README, ports), so the SAR load stays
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
       and in the README, and the worst corner was rerun once at reltol 1e-5 on the extracted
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
     - sfdr bench at every corner and five samples, extracted (README, section 2)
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
       tand run 111 s (typ), and CI's wall and CPU time are recorded in the README.
     - README, section 2 (27 min 48 s of wall time and 9762 s of user CPU on 8 cores)
