# polder-hold

polder-hold is a differential bootstrapped track-and-hold for the 10-bit, 1 MS/s housekeeping
SAR ADC of an optical-transceiver chip, in IHP SG13G2. The analog part runs on sg13_hv MOS at
3.3 V (3.0 to 3.6 V, -40 to 125 C) with cap_cmim sampling capacitors and rppd resistors. A
sequencer in SystemVerilog on sg13g2_stdcell at 1.2 V runs conversion mode and a production test
mode in which a tester measures the dielectric absorption of the sampling capacitors as a loss
tangent.

The input is sampled on the bottom plates of 1 pF per side and held by a fully differential
folded-cascode amplifier in flip-around, so the held output equals the sampled input with no
capacitor ratio. Every device on the amplifier's summing node has its far end on vcm, the node's
own potential in hold, so an off switch there sees about 0 V and the hold node does not leak.

## 1 Block diagram

The signal path and the phase generation are shown below.

```
 vinp --Rs--> bootswitch --+                       +--> outp --> SAR 2 pF --+
 vinn --Rs--> bootswitch --+-> caparray <-> holdamp +--> outn --> SAR 2 pF --+--> testmux --> atp, atn (10 pF)
                                  ^  ^         ^  ^
 vcm (1.2 V reference) -----------+  |  cmfb --+  +-- bias (constant gm, start-up)
                                     |
 clk_s, clk --> sequencer (1.2 V) --trk, rst, tmx--> kit buffers --> phasegen (3.3 V)
                                                       p1, p1e, p2, prst, ptm and complements
```

Each block is one subcircuit under spice/: bootswitch, phasegen, caparray, holdamp, cmfb, bias
and testmux. spice/th_analog.spice joins them, and spice/th_top.spice adds the sequencer
(rtl/sequencer.sv), which runs under ngspice's d_cosim with Icarus Verilog. The core, one
bootswitch and the caparray, is drawn (section 4) and simulated from its extracted layout. The
picture below (doc/core_layout.png, drawn by tools/layout_png.py with KLayout from the GDS of
`make layout`) shows bootswitch on the left and caparray on the right.

![core layout](doc/core_layout.png)

## 2 Results

The table below gives each row's figure. The schematic column is the typical corner (tt, 3.3 V,
27 C, vddd 1.2 V) with every block as its schematic (`signoff sim signoff/polder-hold.toml
BENCHES --corner typ --schematic --samples 0`). The two extracted columns come from `make test`
in a fresh clone of commit 2971479 (`bash .ci/run`, signoff run of the three configurations,
SIGNOFF PASS for each), with bootswitch and caparray
extracted from their layout (capacitance only) and the other blocks as schematics. The worst
column covers every corner that the row names, and its mismatch samples where it has them.
Note that the drawn blocks' schematics carry no estimated wire loads.

| row                | limit      | schematic, typ | extracted, typ | extracted, worst | where               | bench    |
|--------------------|------------|----------------|----------------|------------------|---------------------|----------|
| function_typ       | <= 3.5 mV  | 1.18 mV        | 1.19 mV        | 1.19 mV          | typ                 | function |
| function           | <= 3.5 mV  | 1.18 mV        | 1.19 mV        | 1.26 mV          | ff_hot              | function |
| sar_capture        | <= 3.5 mV  | 0.90 mV        | 1.03 mV        | 1.03 mV          | typ                 | function |
| settle             | <= 0.8 mV  | 0.162 mV       | 0.162 mV       | 0.162 mV         | ss_cold             | settle   |
| sfdr               | >= 64 dB   | 107.0 dB       | 102.9 dB       | 99.2 dB          | ff_hot              | sfdr     |
| sfdr_mismatch      | >= 64 dB   | -              | -              | 102.3 dB         | typ, sample 1 of 5  | sfdr     |
| sfdr_typ (stretch) | >= 70 dB   | 107.0 dB       | 102.9 dB       | 102.9 dB         | typ                 | sfdr     |
| droop              | <= 0.5 mV  | -              | -              | 0.0039 mV        | ff_hot, sample 5    | droop    |
| tand               | <= 20 %    | 1.07 %         | 0.91 %         | 1.13 %           | ss_cold             | tand     |
| tand_hot (stretch) | <= 20 %    | -              | -              | 0.92 %           | ss_hot              | tand     |
| reset_exit         | <= 330 mV  | 9.9 mV         | 4.9 mV         | 6.8 mV           | ff_hot              | tand     |
| overrange_recovery | <= 3.5 mV  | 1.77 mV        | 1.78 mV        | 1.90 mV          | ff_hot              | overrange |
| pm_diff            | >= 55 deg  | 83.2 deg       | 83.7 deg       | 83.0 deg         | ff_cold, 2 pF       | pm       |
| pm_cm              | >= 55 deg  | 85.9 deg       | 86.0 deg       | 85.8 deg         | ss_cold, 2 pF       | pm       |
| startup            | <= 5 us    | 0 us           | 0 us           | 0 us             | every corner        | startup  |
| power              | <= 2.5 mW  | 0.75 mW        | 0.75 mW        | 0.75 mW          | typ                 | power    |
| noise_estimate     | <= 200 uV  | -              | 128 uV         | 156 uV           | ff_hot              | noise    |
| model              | <= 1       | -              | 0.124          | 0.147            | ss_cold             | model    |
| logic              | <= 0       | -              | 0              | 0                | typ                 | logic    |
| flow_slack_slow    | >= 0 ns    | -              | 0.391 ns       | 0.391 ns         | slow library        | flow     |
| flow_slack_fast    | >= 0 ns    | -              | 0.132 ns       | 0.132 ns         | fast library        | flow     |
| flow_violations    | <= 0       | -              | 0              | 0                | routed sequencer    | flow     |

The drawn leaves are also judged alone, each in its own configuration of kind analog, on the
hold bench (bootswitches, phasegen and the bias driving caparray, holdamp and cmfb in flip-around
with the SAR load, full-scale DC of both polarities). The row hold_error is given below. Its
schematic column comes from `signoff sim signoff/CELL.toml hold --corner typ --schematic`, and
its extracted columns from the same `make test` run.

| configuration | row        | limit     | schematic, typ | extracted, typ | extracted, worst | where  |
|---------------|------------|-----------|----------------|----------------|------------------|--------|
| bootswitch    | hold_error | <= 3.5 mV | 0.90 mV        | 0.91 mV        | 0.98 mV          | ff_hot |
| caparray      | hold_error | <= 3.5 mV | 0.90 mV        | 0.91 mV        | 0.97 mV          | ff_hot |

Both leaves are DRC clean in the kit's KLayout deck (main and extra rules, no marker) and match
their schematics in LVS. The noise figures are a .noise estimate, not a periodic noise
analysis (datasheet, section 6). The model row compares the real-number model with the tan d
bench on the extracted core (datasheet, section 8), the logic row counts the failed checks of
the sequencer testbench and the reset test in Icarus, and the flow rows come from the routed
sequencer of the stock OpenROAD flow (datasheet, section 9). doc/datasheet.rst gives every row
at every corner.

The bias settles within 1 % before the end of the 10 us supply ramp at every corner, so the
startup figure is 0. In the startup bench (every corner, bias and holdamp as schematics, make
test) its current crosses half the operating point 4.3 to 5.6 us into the ramp, and the operating-point bias current lies between
7.29 uA (ss_cold) and 13.66 uA (ff_hot).

The sfdr figures are taken at reltol 1e-4, which CI keeps because reltol 1e-5 doubles the CPU
time. At reltol 1e-4 a held value can move by about 90 uV, which puts a numerical floor near
77 dB under the figure: an earlier schematic design gave 77.4 dB in one mismatch sample at
reltol 1e-4 and 99.4 to 107.0 dB over the same five samples at reltol 1e-5. The worst corner
was rerun once at reltol 1e-5 on the extracted core (sfdr bench, ff_hot, 1295 s of CPU) and gave
99.2 dB, the same as the CI figure of 99.2 dB. Its worst spur is the aliased third harmonic
(bin 29).

The longest bench is sfdr, at 791 s of CPU for one extracted run at typ (tand takes 111 s, the
model bench about 130 s at each of its three corners, the flow 101 s). The whole CI run of commit
2971479 (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores) took 25 min 50 s of wall
time and 8979 s of user CPU, against the specification's aim of 30 minutes. Outside CI, `make
plots` took 12 min of wall time and `make testmode TS=100n TH=51.2u VIEW=transistors` 1 min 39 s at
typ.

## 3 Ports

The IP has the ports below. Logic inputs are 1.2 V levels and analog ports sit on vdda.

| port        | dir | description                                                          |
|-------------|-----|----------------------------------------------------------------------|
| vdda, vss   | -   | 3.3 V analog supply and ground                                       |
| vddd        | -   | 1.2 V logic supply (1.08 to 1.32 V)                                  |
| vinp, vinn  | in  | input, vcm +- 0.45 V per side, 1.8 Vpp differential full scale       |
| vcm         | in  | 1.2 V reference, common mode of input and output                     |
| outp, outn  | out | held output to the SAR, common mode vcm                              |
| atp, atn    | out | test pins, the held output through the test mux in test mode         |
| clk_s       | in  | sample clock, 1 MHz, high 450 ns (track) and low 550 ns (hold)       |
| clk         | in  | sequencer clock, 10 MHz                                              |
| rst_n       | in  | logic reset, active low                                              |
| mode, start | in  | 0 conversion, 1 test; a rising start begins one test measurement     |
| ts[3:0]     | in  | track time in clk cycles, 1 to 10                                    |
| th[9:0]     | in  | hold time in clk cycles, 8 to 512                                    |

The SAR must meet two rules at this interface. It must open its sampling switch between 500 and
540 ns into hold, before clk_s rises, because the rising edge resets outp and outn to vcm a few
nanoseconds later. In test mode clk_s must be held low throughout, so that the SAR keeps its
sampling capacitors connected to the output and never shares charge with it during the measured
hold.

## 4 Layout

The core is drawn by one Magic Tcl script, layout/core.tcl, with the kit's own device
generators (`make layout`, which writes build/layout/bootswitch.gds and caparray.gds). Every MOS
is drawn as ng fingers of w/ng, so the extracted finger counts equal the schematics'. The
cells have the sizes below (signoff run of their configurations).

| cell       | size            | area       | devices | wiring capacitance |
|------------|-----------------|------------|---------|--------------------|
| bootswitch | 96.4 x 29.2 um  | 2815 um2   | 13      | 127 fF             |
| caparray   | 112.0 x 120.5 um| 13496 um2  | 36      | 396 fF             |

The caparray places its eight 250 fF units common-centroid (p n n p over n p p n) inside a ring
of sixteen dummy units tied to vss. The top plates (sump, sumn) leave north on TopMetal2 and the
bottom plates (bpp, bpn) south on Metal4, so the two never share a routing region. The
top-plate switches sit north of the array and the flip, output-reset and reset switches south,
with the n side mirrored from the p side about the array's axis. In the bootswitch every NMOS
sits in one substrate-tie ring and each PMOS in its own well ring, with Cboot beside them.
Substrate ties keep every N+ area within 20 um of a tie (LU.b), and the planted fault that
leaves out the west ties of caparray fails drc on LU.b.

Every net that a branch file or a nodeset names inside a drawn leaf (g, bt and bb of the
bootswitch, the plates of caparray) is labelled in the leaf's top cell, and `make check-nets`
fails when one is missing from the extracted netlist. The extracted bootswitch couples about
3 fF from vin to vout when off, which the bootswitch bench shows as 9.4 mV of feedthrough of a
3.3 V input step onto its 1.1 pF load (typ, extracted). In the track-and-hold the bottom plates
are driven by the amplifier through the flip switches in hold, so this coupling does not reach
the held value, as the sfdr and hold_error rows show. Magic's own DRC reports 96 MIM.e markers on
caparray which the kit's KLayout deck, the sign-off deck, does not report. Their cause has not
been found.

## 5 Setup and test

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen, KLayout, OpenROAD
and Yosys with the stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2), Tcl 8.6, GNU make,
the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the sign-off command of this workplace
(`signoff help`). `make plots` also needs gnuplot-nox, from the Debian archive.

```
bash .ci/run                      # installs what is missing, then runs make test
make test                         # Tcl tests, make check-nets, then signoff run of the three configurations
make sim CORNER=ss_cold           # the whole circuit (function bench) at one corner
make testmode TS=100n TH=51.2u    # one test-mode measurement on the model (VIEW=transistors: the circuit)
make tandelta READINGS=tm.csv     # the tester's tan d fit; without READINGS, the model's readings over the grid
make model-check CORNER=ss_cold   # the model against the transistors at one corner
make logic                        # sequencer testbench, reset test and the OpenROAD flow
make layout                       # draws bootswitch and caparray into build/layout
make check-nets                   # extracts both leaves and checks the nets that benches name inside them
make crossings                    # block benches at the crossings of the ranges, into doc/corners.rst
make plots                        # the datasheet's plots, into doc/
```

The three configurations are signoff/polder-hold.toml (the whole circuit, the model, the logic
and every row, kind models), signoff/bootswitch.toml and signoff/caparray.toml (each drawn leaf
alone, kind analog). All three include signoff/spice.toml, the simulator options, and run side
by side. tools/tester.toml is not a sign-off configuration: make testmode and make tandelta run
single benches of it.

`make test` ends with signoff's verdict. Only SIGNOFF PASS on its last line is signed off;
SIGNOFF OPEN means that every failing item is listed in signoff/pending, which .ci/run prints.

## 6 Documents

doc/datasheet.rst is the datasheet: every row at every corner with its view and run, the noise
estimate, the test mode and the tan d fit, the model, the sequencer and the layout.
doc/design_review.rst holds the findings of the plan review and the run that covers each.
doc/design_failures.rst holds each design failure met so far, with its cause and fix.
doc/corners.rst holds the block benches' figures at the crossings of the specification's
ranges (make crossings, schematic).
