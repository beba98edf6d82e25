.. ============================================================================
.. design_failures.rst    design failures met and their fixes
.. ============================================================================

===========================
polder-hold design failures
===========================

1 Failures
==========

Each failure met while building the circuit is listed below with its cause and fix. Figures
come from the schematic at the typical corner unless a note says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Sequencer outputs read 0 through the operating point
     - d_cosim drives every output low until the first event, so an active-high track output
       started every bench with the switches open and the hold nodes undefined.
     - The RTL gives track as trk_n, active low, and th_top restores it with a kit inverter.
       All outputs at 0 is track with no reset, a defined charge state.
   * - Hold amplifier bias rested at zero current
     - The NMOS cascode bias (nc) and the PMOS reference (pb) feed each other, so the
       amplifier had a second, dead operating point after a supply ramp.
     - Start-up device xmsu lifts nc while ibias sits high with no sink current. The startup
       bench loads the bias with the real amplifier and fails unless the ramp reaches the
       conducting operating point, whose current must lie within 7 to 14 uA.
   * - Whole-circuit operating point failed in every bench of th_top
     - In track the boost capacitor's top plate reaches only gates and reverse junctions, so
       its level rests on leakage. ngspice's first plain Newton run ended in NaN, and gmin
       and source stepping started from there.
     - The benches give the boost nodes a nodeset, and the sign-off options add noopiter and
       a 1 TOhm node shunt (3.3 pA at most). No device was changed.
   * - SAR load shorted its capacitors to its control lines
     - The load's switch instances had gate and source swapped, so the held output saw the
       SAR control source and the captured voltage read 0 V.
     - Terminals put in the kit's order (drain, gate, source, bulk).
   * - Absorption branches landed on a net that does not exist
     - The generator named a bottom plate on a port by its hierarchical name (xload.vss),
       which ngspice creates as a new floating node, so the matrix was singular.
     - The generator follows every port up to the net the bench wires to it, down to
       ground, and skips dummies whose plates are shorted.
   * - Phase gaps too short
     - The non-overlap feedback inverters (0.5u/1u and 1u/1u) gave gaps of 1.49 ns and
       1.64 ns, below the 2 ns target of the phase generator.
     - Their length was doubled to 2 um, which gives 2.46 ns and 2.63 ns
       (phasegen bench, typ, schematic).
   * - Control-language comparison written to a file
     - In a let line, ngspice reads ">" as an output redirect, so the overlap figure of the
       phasegen bench was never computed.
     - Every comparison in the benches uses gt and lt.
   * - A hold phase between the test-mode reset and track
     - The sequencer dropped rst and raised trk on the same clock edge. In phasegen the level
       shifter's rising output is pulled up by its weak PMOS and lags the falling one, so
       rst_h fell 1.4 ns before trk_h rose, and p2 (not trk and not rst) reached 3.27 V for
       about 1 ns before p1 closed. This was seen in a run of phasegen alone driven through
       the kit's inverter and buffer as in th_top, with trk_n and rst falling together (typ,
       schematic), and the tand bench with that sequencer gave p2 at 3.31 V in the 90 ns before
       track (typ, schematic). All plates sat at vcm, so no charge was lost, but the phase
       order broke.
     - The sequencer has an ARM state, the last reset cycle, in which trk is already high, so
       rst falls 100 ns after trk rises. The project row reset_exit holds p2 below 330 mV in
       the 90 ns before track (tand bench, every corner).
   * - Bootstrap gate overstress at an input of vdda
     - With vin at vdda the gate is boosted to about 6.3 V. At turn-off xmgd2 pulls the
       cascode node below vdda - Vth while the gate is still high, so the cascode xmgd1 saw
       3.71 V from drain to source for about 1 ns, 0.41 V over vdda (bootswitch bench, typ,
       schematic). The bench's worst pair of any device was 3.82 V at typ and 3.91 V at
       ff_cold (schematic).
     - A follower xmgc (drain vdda, gate g, source x, 2u/0.45u) holds the cascode node at the
       lower of vdda and g - Vth, so the gate first falls with the boost capacitor's bottom
       plate and the cascode finishes the discharge. xmgd1 now sees at most 3.28 V at ff_cold
       (3.6 V supply, bootswitch bench with a probe of each device, schematic). The worst
       pair still exceeds vdda by 47 to 77 mV during the bench's 1 ns input and clock edges,
       which doubling xmgd2 and xmgc moved by 31 mV only, so that remainder stays in
       signoff/pending.
   * - Node shunt distorted the slowest absorption branch
     - The 1 TOhm shunt that ngspice puts on every node sits beside the 230 GOhm resistor of
       the 100 us branch of a 250 fF unit. It pulled the branch's middle node 18 % toward
       ground at the operating point and cut the time constant to about 81 us.
     - The shunt is 100 TOhm (0.2 % on that branch). At 1 POhm the tan d bench's operating
       point failed. The tan d figure at typ moved from 0.13 % to 1.07 % (tand bench, typ,
       schematic), the value of the branches as specified.
   * - Planted start-up fault voided the run instead of failing the row
     - With the start-up device left out the bias current never crosses its 1 % band, so the
       startup bench's last-crossing measure found nothing and its "settle_us = failed" line
       could not be read. signoff counted the run as giving no value, which is not a catch.
     - The bench lists that measure as one that may fail and, when the bias is not at its
       conducting state at the end of the run, prints settle_us = 10, the run's length after
       the ramp, as a measured lower bound (10 us at typ and ss_cold with the fault applied).
   * - Magic reported success after a script error
     - Magic in batch stops at a Tcl error but still exits with 0, so make would have kept an
       old GDS as a pass.
     - The layout rule deletes both GDS files first, feeds Magic's input from /dev/null and
       fails when either file is missing.
   * - Gate tap of a single-finger device ended short
     - The kit's MOS generator drops the joined-gate strip when nf is 1, so for xmn2 (l = 2 um)
       the poly contact's metal ends short of the last diffusion contact and a gate tap
       started there would have been open. This was found in the drawing before any check
       ran.
     - The gate tap starts at the device centre.
   * - Track time taken from the live ts pins at the end of the reset
     - The sequencer latched th with the start but read ts only in the last reset cycle, 5010
       cycles later. A start with ts 10 whose codes changed to ts 7 during the reset tracked
       for 7 cycles (sequencer testbench), and a ts changed to 0 would have wrapped the
       counter into an 8192-cycle track.
     - A 4-bit track_cycles register is loaded with ts together with th when a start is
       taken, and the track count is loaded from it.
   * - Logic supply fixed at 1.2 V in every corner
     - Every deck set .param vddd=1.2 below signoff's corner header, and the later value wins
       in ngspice, so the corners' 1.08 V (ss) and 1.32 V (ff) never reached the bridges, the
       kit buffers or the level shifters. This was found while the model bench composed its
       own decks from the tan d deck.
     - The decks take vddd from the corner alone. With 1.08 V at ss_cold, phasegen still leads
       p1e by 2.73 ns with 2.48 to 2.67 ns gaps, function gives 1.17 mV and tand 1.13 %
       (phasegen, function and tand benches, ss_cold, extracted core).
   * - Bootswitch devices above vdda on the bench's edges
     - Clock feedthrough lifts the cascode node x and the gate node pg of xmpg past vdda on the
       rising edge of p1 (3.66 V at ff_cold, extracted), and the input's 1 ns fall couples the
       off gate below vss. The input part scales with the edge time (47 mV at 1 ns, 4.9 mV at
       10 ns, diagnostic copies of the bootswitch bench).
     - No fix after three attempts (the follower xmgc, a doubled discharge path, then xmx at
       8u); the best drawn figure stands in signoff/pending as out of reach.
   * - Outputs left floating before the flip
     - The first po followed p1e_i, as (trk or rst) and not p2, so the output reset opened with
       p1e, 2.5 to 5.5 ns before p1, and the outputs floated 4.1 to 9.0 ns before p2 closed
       (gap_o2_ns, phasegen bench, ff_cold and ss_hot).
     - po passes the NOR2 with the delayed p1e that p1 has, so it opens with p1 (gap_o2_ns 2.15
       to 3.87 ns).
   * - No operating point with po in the non-overlap latch
     - p2 waited on both p1 and po through a four-high PMOS stack, and po's gate had p2_d next to
       vdda. ngspice's gmin and source stepping ended in NaN on every node with trk high and
       rst low, and with trk low and rst high (the test-mode idle state), in phasegen alone and
       in every bench of the whole circuit. A 1 GOhm resistor on the floating stack node did not
       help, while gminsteps=20 or a 1 TOhm shunt did, so the cause is the solver's path.
     - p2 waits on po alone, since po is high whenever p1 is and falls through the same gates
       with the heavier load, and po's gate puts its parallel PMOS pair at vdda. Every state
       that a bench starts from solves with the unchanged options.
   * - Phase gaps outside 2 to 4 ns at the corners
     - The gaps are a slow inverter pair plus the latch and driver path, both MOS delays, which
       spread 2.5 times from ff_cold (fastest) to ss_hot (slowest) against a window of 2.
       Attempt 1, the pair at 2.6 um length: 2.18 to 2.92 ns at ff_cold but 4.88 to 6.33 ns at
       ss_hot. Attempt 2, each pair replaced by an inverter, a 24u/0.5u rppd into a 10u cap_cmim
       and an inverter: 1.88 to 2.38 ns at ff_cold, 3.50 to 4.28 ns at ss_hot, since the driver
       and the receiver still spread like MOS. Attempt 3, a 4u/8u driver so that the resistor
       dominates, the two delays set apart (po line 56u/1u, p2 line 49u/1u), p1eb's pull-down
       at 8u and p1e_i's pull-ups at 10u: 2.10 to 3.98 ns at every corner (phasegen bench,
       schematic). In the CI run of that design the hold bench at ss_cold and ff_cold and the
       function bench at ff_cold found no operating point, ngspice stopping on the delay node,
       and with the cap_cmim turned round, with the rppd's body on vdda, and with an NMOS gate
       capacitor in its place one to three other decks of the 62 failed instead.
     - The slow pairs are back, with the wider p1e_i pull-ups and the stronger p1eb pull-down
       kept, and all 62 decks' operating points solve. The gaps are 1.72 to 2.07 ns at
       ff_cold and 3.79 to 4.65 ns at ss_hot, with no overlap, and the target stands in
       signoff/pending as out of reach after three attempts.
   * - Operating points lost on phasegen's stack nodes
     - With the slow pairs back, the stress bench (schematic, ff_cold) found no operating point,
       though every extracted deck did. phasegen's series nodes between two off PMOS (e1, e2,
       h1, h2, o1 to o3, q1, q2) rest on leakage near 1 V, and gmin stepping ran into NaN from
       them. A lower node shunt (1 TOhm) solved it but distorts the slowest absorption branch.
     - Every bench that instantiates phasegen gives those nodes a nodeset of 1 V, a start only
       as for the boost nodes. The operating points of all 63 decks of the whole circuit, the
       hold bench and the stress bench solve at every corner.
   * - Held output loaded by the leak of the output-side NMOS
     - With PMOS on the summing nodes the tid bench still gave 5.01 mV at typ. The study's
       1.5 MOhm across the bottom-plate reset, the output reset and the CMFB sense refresh
       each added about 1.3 mV, a gain error of 1/(1.5 MOhm gm beta) per pair.
     - Those switches became PMOS: the output reset and the sense refresh in n-wells on vcm,
       the bottom-plate reset in an n-well on vdda. The tid bench gives 1.15 mV at typ, equal
       to the function bench.
   * - Well spacing in the redrawn caparray
     - The bottom-plate reset's n-well on vdda sat 1.5 um from the output reset's n-well on vcm
       (NW.b1, NBL.c, NBL.d), and then 1.4 um from the flip PMOS's thick-oxide marker (TGO.e).
     - The two vdda wells sit together outside the NMOS tie ring and the vcm well inside it.
   * - Narrow start-up pull-up in the bias layout
     - The 0.3 um finger of xms3 left the gate strap 0.16 um from the end contacts (M1.d, M1.b),
       and the mirror and start-up rows first shared one vdda rail whose straps met (M2.b,
       V2.b).
     - The gate is taken from the middle of the kit's own strap with Metal1 tabs on the end
       contacts, and each row has its own rails.
   * - Unequal wiring of the two sides
     - The first holdamp draft had foldp at 93.6 fF and foldn at 103.1 fF, and the first cmfb
       had 1.7 fF more on sensp than on sensn, from straps that crossed one side's rails only.
     - Every differential rail pair has rails on both sides, with the longer straps alternating
       between the sides from band to band (fold 104.51 and 104.47 fF), and cmfb's upper straps
       sit on the row centre (sensp 28.55 fF, sensn 28.57 fF).
   * - Hot-corner distortion from the output-side PMOS
     - Moving the output reset and the CMFB sense refresh to PMOS in n-wells on vcm took the TID
       leak off the output, but their drain junctions forward-bias by up to 0.45 V at full
       scale. At 125 C that leak cost sfdr 107 to 71 dB and function 1.11 to 1.89 mV (CI run of
       22c6dec). A 10u output reset gives 1.38 mV and a sense refresh with its n-well on vdda
       1.25 mV, against 1.60 mV as built (function bench, ss_hot, schematic), and that sense
       refresh reads 16.3 MOhm at ss_cold, too slow for the track.
     - Each of the four n-wells is switched, on vcm while po is high and on vdda in hold:
       function at ss_hot 1.19 mV (schematic) and sfdr at ss_hot 95.7 dB against 75.8 dB
       (sfdr bench, schematic, alone).
   * - NMOS well switch to vcm over vdda
     - The first well switch to vcm was a 2u NMOS gated by po. In hold its gate sits at 0 V and
       its drain on the well at vdda, and the stress probe read 3.624 V gate to channel at
       ff_cold.
     - The switch to vcm is a 2u/0.45u PMOS in the well that it switches, gated by pob (2.46 V
       in the probe). It also puts no N+ area beside the outputs.
   * - Overrange swing without the output-side junctions
     - With the wells on vdda in hold, no junction clamps the outputs and the sense plates near
       vcm + 0.6 V any longer. In overrange the sense plates reach 2.99 V in hold and sensn dips
       to -0.35 V at the start of track, so cmfb's hold PMOS xmhnp reads 3.96 V in the stress
       probe (3.64 V before), and the outputs dip to -108 mV at the end of hold.
     - Not fixed. The sense refresh at 1u and 12u, xmrc at 8u and an NMOS well switch were run
       (3.89 to 4.04 V, make stress, ff_cold, schematic), and the item stands in
       signoff/pending.
   * - Starved delay stages without an operating point
     - phasegen's slow pairs were rebuilt as starved delay stages, so that no weak node carries
       a latch gate. Long devices at the rails with 7u cap_cmim left the stress bench without
       an operating point, and nodesets that mended it broke the tan d bench at ss_cold. Long
       devices gated by the input solved, but their stack node was kicked to about -2.1 V (xmf2
       at 5.72 V). Long devices between a three-unit inverter and a 250 fF cap_cmim, with a
       buffer into the latch, took phasegen's worst device from 4.99 V to 4.24 V (make stress,
       ff_cold, schematic), but in CI (commit 7662230) the operating point failed in seven runs
       (function at ff_cold, settle at ss_cold and ff_cold, tand at ss_cold, the model bench at
       ss_cold and ff_cold, hold at ss_cold), each time after gmin and source stepping. The
       same stages with MOS gate capacitors in place of the cap_cmim still failed the hold
       bench at ss_cold.
     - Not kept. phasegen keeps its slow pairs, and the item stands in signoff/pending with
       these attempts.
   * - Step control tightened by the sequencer's XSPICE devices
     - ngspice reduces trtol from 7 to 1 once a circuit holds XSPICE devices (its log reads
       "Reducing trtol to 1 for xspice 'A' devices"), so the function bench at ss_hot took
       16,413 accepted time points where 11,108 hold its figure within 10 uV.
     - signoff/spice.toml sets xtrtol to 7, the usual trtol, and the figures stay within the
       solver's floor (datasheet, CI time).
   * - Joined fingers lost the model bench's operating point
     - The whole circuit first simulated each drawn leaf with its parallel fingers joined into
       one device (half the device evaluations, function at ss_hot 70.6 s to 37.3 s of CPU
       with the figure within 10 uV). With the switched wells in place, the model bench's hold
       run at ss_cold found no operating point on the joined netlists, with or without its
       absorption branches and with nodesets on the wells, outputs and summing nodes, while
       Magic's own netlists and the schematic solved (model bench, ss_cold).
     - The drawn leaves are simulated as Magic extracts them.
   * - p1eb too early from the gate rail
     - With the top-plate switches' gates moved to the gate rail (1.65 to 1.8 V), p1eb's 8u
       pull-down brought it down to 0.7 V, the top-plate switches' threshold, sooner after p2
       fell than it did from vdda, which shortened the gap from p2 to the top-plate switch.
     - The pull-down is 3u. Every gap minimum and maximum of the phasegen bench is back at its
       value before the rail (phasegen bench, five corners and the two crossings, schematic).
   * - Bottom-plate reset over vdda at the bottom rail
     - With the summing nodes' gates on the rail, caparray's worst device became the bottom-plate
       reset xmzbn at 3.915 V: with both inputs at vss a bottom plate dips to -0.315 V about
       6 ns into hold, while its gate sits at vdda. The dip comes from the input switch's
       channel charge and p2b's edge, both onto a plate that floats until the flip closes.
       Two PMOS in series, the one on the plate gated by prstb_sum (the rail level) and the one
       on vcm by prstb, brought it to 2.07 V (make stress, ff_cold, schematic, commit 873581c),
       but the node between them rests on the leakage of two off devices, and CI at commit
       d4c9846 found no operating point in three runs at typ (overrange, an sfdr mismatch
       sample, and the bootswitch configuration's hold bench). The same netlists with a single
       device solved, and a nodeset on the middle node mended two of the three.
     - Not kept. The reset is a single PMOS gated by prstb again, and the item stands in
       signoff/pending with the attempt.
   * - Output common mode 5 mV low after the pair was enlarged
     - The first cut of the larger amplifier drew its tail and folding sinks with 10 um fingers
       against the 5 um fingers of their references, so the narrow-width threshold shift moved
       the currents by a few uA and the output common mode sat 4.4 to 5.8 mV below vcm.
     - Every mirror output keeps the 5 um fingers of its reference: -0.05 to -0.58 mV (pm
       bench, five corners).
   * - Operating point lost with the larger amplifier extracted
     - With holdamp extracted at typ the tid bench's operating point failed after gmin and
       source stepping, every node NaN, while the same netlist without its wiring capacitors
       solved. The amplifier's nc and pb feed each other and can rest at zero current, and the
       wiring capacitors only changed the solver's path from a zero start.
     - benches/th_bench.inc starts nc at 1.1 V, which finds the solution that the other runs
       found (nc 1.147 V at typ).
   * - tid row over its limit with every leak counted
     - The tid bench first left out the test mux's NMOS and held its input still through hold.
       Counting the mux and moving the input 20 ns into each hold gave 4.27 mV at typ and
       4.66 mV at ss_hot (extracted), against 3.5 mV, since the loop holds each output only to
       1/(gm beta), 2.37 kOhm at ss_hot. The terms add linearly: 1.19 mV without leaks, 1.95 to
       2.61 mV for the input switches with the input moving, 1.43 mV for the mux, none for the
       cmc refresh (ss_hot, schematic).
     - The amplifier's pair is 240u/0.4u on a 240 uA tail, which brings 1/(gm beta) to 0.99 kOhm
       (ss_hot, holdamp extracted) and tid to 2.53 mV at ss_hot.
   * - Flip and output-reset devices over vdda in overrange
     - The bottom plates dip below vss at the start of a hold with the inputs at vss, p2
       overshoots to 3.67 V, the flip NMOS releases its channel charge onto a railed output at
       the end of an overrange hold, and po dips 42 mV below vss as it rises. caparray's flip
       PMOS, flip NMOS, output reset and well switches read 3.64 to 3.81 V against vdda. Three
       attempts on p2's final stage moved the flip NMOS from 3.75 V to 3.74 V at best, and a
       slower p2 fall left the stress deck without an operating point.
     - Not fixed. Twelve attempts were run on copies of the stress deck (ff_cold, schematic),
       the best 3.599 V for the output reset with a slower p2 fall and a 10u flip NMOS. That is
       0.6 mV inside vdda, and the halved flip was not run against its 280 Ohm target, so it
       was not kept. The items stand in signoff/pending with their attempts.
