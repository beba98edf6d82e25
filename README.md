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
(rtl/sequencer.sv), which runs under ngspice's d_cosim with Icarus Verilog.

## 2 Results

The table below gives the figures of the rows at the typical corner (tt, 3.3 V, 27 C, vddd
1.2 V). Every figure comes from the schematic (transistors with estimated wire loads), from the
named bench run by `signoff sim signoff/polder-hold.toml BENCH --corner typ`. The other four
corners, the mismatch samples and the extracted layout are not yet run, and signoff/pending
lists each row that is open.

| row          | limit        | figure     | bench    | corner, view     |
|--------------|--------------|------------|----------|------------------|
| function_typ | <= 3.5 mV    | 1.19 mV    | function | typ, schematic   |
| sar_capture  | <= 3.5 mV    | 0.96 mV    | function | typ, schematic   |
| settle       | <= 0.8 mV    | 0.16 mV    | settle   | typ, schematic   |
| sfdr         | >= 64 dB     | RESULT_SFDR | sfdr    | typ, schematic   |
| droop        | <= 0.5 mV    | 0.004 mV   | droop    | typ, schematic, 5 samples (the row is at ff_hot) |
| tand         | <= 20 %      | RESULT_TAND | tand    | typ, schematic   |
| pm_diff      | >= 55 deg    | RESULT_PMD | pm       | typ, schematic, 2 pF and 10 pF |
| pm_cm        | >= 55 deg    | RESULT_PMC | pm       | typ, schematic, 2 pF and 10 pF |
| startup      | <= 5 us      | RESULT_SU  | startup  | typ, schematic   |
| power        | <= 2.5 mW    | 0.75 mW    | power    | typ, schematic   |

The model, the logic bench and the flow are not built yet, so their rows (model, logic,
flow_slack_slow, flow_slack_fast, flow_violations) are open.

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

## 4 Setup and test

The project needs ngspice 45 with d_cosim, Icarus Verilog, Tcl 8.6, GNU make, the IHP SG13G2
kit under `$PDK_ROOT` and `signoff`, the sign-off command of this workplace (`signoff help`).

```
bash .ci/run        # installs what is missing, then runs make test
make test           # Tcl tests, then signoff run on each configuration in signoff/
```

`make sim CORNER=ss_cold` runs the whole circuit (function bench) at one corner. `make test`
ends with signoff's verdict. Only SIGNOFF PASS on its last line is signed off; SIGNOFF OPEN means
that every failing item is listed in signoff/pending, which .ci/run prints.

## 5 Documents

doc/design_review.rst holds the findings of the plan review and the run that covers each.
doc/design_failures.rst holds each design failure met so far, with its cause and fix.
