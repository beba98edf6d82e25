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
       sequencer build with a 4-cycle reset. Each level is its own run of about 14 us.
     - tand bench (build/rtl/sequencer_short.vvp); full reset length: logic bench, not yet run
   * - R2
     - The hold configuration has no DC path at the summing or sense nodes, so the phase margin
       bench could solve a railed state.
     - serious
     - Bench-only DC paths open above 1 kHz; the bench prints the operating point's output
       common mode and fails beyond 20 mV.
     - pm bench, op_cm_mv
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
     - rtl/sequencer.sv parameter; logic bench not yet run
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
     - tests/tandelta.test zero-1; logic bench cases not yet run
   * - R11
     - An input at vdda per side kicks the hold node below vss and leaves about 2.5 mV of memory.
     - minor
     - Ports table states the survival rule.
     - overrange run outside CI, not yet run
   * - S1
     - A bias that never starts passes the start-up row, because the final value it settles to
       is the dead state.
     - serious
     - The 1 % band is taken around the conducting operating-point current, which must lie in
       7 to 14 uA; the bench fails otherwise or if the ramp never enters the band.
     - startup bench
   * - S2
     - The SAR samples on the edge that resets the held output, so a late SAR switch captures
       vcm.
     - serious
     - The SAR must open its sampling switch between 500 and 540 ns into hold. The bench load
       opens at 520 ns and the function bench checks the captured voltage.
     - function bench, sar_err_mv
   * - S3
     - In test mode a SAR following clk_s reconnects a 2 pF capacitor at vcm every microsecond
       during the measured hold.
     - serious
     - clk_s is held low throughout test mode, so the SAR load stays connected.
     - tand bench (clk_s low, load connected)
