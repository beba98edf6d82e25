.. ============================================================================
.. design_review.rst    findings of the plan review and their cover
.. ============================================================================

==========================
polder-hold design review
==========================

1 Scope
=======

The plan was reviewed before design by reviewers who had no part in it, working concrete cases
by hand against the specification. A second reading of the plan added cases S1 to S3. Each
finding is listed with its failing case, severity, fix and the test or run that covers it.
Figures in the failing case are the reviewers' hand calculations, and figures in the last
column come from the named bench on the schematic.
"Not yet run" marks a part that is not built yet; such parts are also listed in
signoff/pending.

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
     - tand bench (build/rtl/sequencer_short.vvp), err_pct 0.134 % at typ; full reset length:
       logic bench, not yet built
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
     - .noise estimate in the datasheet, not yet run
   * - R6
     - Five branches, one a decade, follow the ln law only within -3.3 % over the tester grid.
     - minor
     - Synthetic fit tests use the law itself; make tandelta reports both.
     - tests/tandelta.test law-1, law-2; make tandelta not yet built
   * - R7
     - The tester's 10 pF floats between holds and starts a hold up to 0.9 V from its target.
     - serious
     - tmx is asserted from the start of track, so the output reset presets atp and atn to vcm.
     - rtl/sequencer.sv; tand bench prints preset_mv
   * - R8
     - A reset of exactly 5000 cycles is a few ns short of 500 us.
     - minor
     - 5010 cycles.
     - rtl/sequencer.sv parameter; logic bench not yet built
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
     - tests/tandelta.test zero-1; logic bench cases not yet built
   * - R11
     - An input at vdda per side kicks the hold node below vss and leaves about 2.5 mV of memory.
     - minor
     - Ports table states the survival rule.
     - overrange run outside CI, not yet run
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
