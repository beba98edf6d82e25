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

The table below gives each row's figure at the typical corner (tt, 3.3 V, 27 C, vddd 1.2 V)
and its worst value over the corners that the row covers. Every figure comes from the schematic
(transistors with estimated wire loads and the kit's computed junction areas) and was printed by
`make test` (signoff run of signoff/polder-hold.toml). No layout is drawn yet, so no figure
comes from an extracted netlist.

| row          | limit       | typ          | worst        | where            | bench    |
|--------------|-------------|--------------|--------------|------------------|----------|
| function_typ | <= 3.5 mV   | 1.19 mV      | 1.19 mV      | typ              | function |
| function     | <= 3.5 mV   | 1.19 mV      | 1.26 mV      | ff_hot           | function |
| sar_capture  | <= 3.5 mV   | 0.96 mV      | 0.96 mV      | typ              | function |
| settle       | <= 0.8 mV   | 0.162 mV     | 0.162 mV     | ff_cold          | settle   |
| sfdr         | >= 64 dB    | 97.1 dB      | 77.4 dB      | typ, mismatch sample 5 of 5 | sfdr |
| sfdr_typ     | >= 70 dB    | 97.1 dB      | 97.1 dB      | typ (stretch)    | sfdr     |
| droop        | <= 0.5 mV   | -            | 0.0041 mV    | ff_hot, 5 mismatch samples | droop |
| tand         | <= 20 %     | 0.134 %      | 0.386 %      | ss_cold          | tand     |
| tand_hot     | <= 20 %     | -            | 0.296 %      | ff_hot (stretch) | tand     |
| reset_exit   | <= 330 mV   | 7.5 mV       | 11.2 mV      | ff_hot           | tand     |
| pm_diff      | >= 55 deg   | 83.4 deg     | 82.6 deg     | ff_cold, 2 pF    | pm       |
| pm_cm        | >= 55 deg   | 86.0 deg     | 85.8 deg     | ss_cold, 2 pF    | pm       |
| startup      | <= 5 us     | 0 us         | 0 us         | every corner     | startup  |
| power        | <= 2.5 mW   | 0.75 mW      | 0.75 mW      | typ              | power    |

The bias settles within 1 % before the end of the 10 us supply ramp at every corner, so the
startup figure is 0. In the same runs (startup bench, every corner, schematic) its current
crosses half the operating point 4.3 to 5.6 us into the ramp, and the operating-point bias
current lies between 7.3 uA (ss_cold) and 13.7 uA (ff_hot). The rows model, logic,
flow_slack_slow, flow_slack_fast and flow_violations have no bench yet and are listed in
signoff/pending.

An operating-point dump of the bootswitch alone (ngspice op and show at typ, schematic, in a
deck that is not committed) shows the kit's sg13_hv subcircuit computing the junction areas
from w and ng (as = 6.36e-12 m2 for the 24 um, four-finger sampling switch).

The sfdr row spreads from 77.4 to 107.2 dB over the mismatch samples. Its worst spur, 0.12 mV
on 0.9 V, is of the size that reltol 1e-4 allows on a held value (90 uV), so part of the spread
may be numerical; no run at a tighter reltol has been made. The row runs at typ and its
mismatch samples only, and the four extreme corners are not run yet (signoff/pending).

The rows sar_capture and reset_exit are the project's own (signoff/polder-hold.toml): the SAR
load's captured voltage, and the hold phase p2 just before track after the test-mode reset.

The longest bench is sfdr, at about 680 s of CPU a run (`signoff sim signoff/polder-hold.toml
sfdr --corner typ`: 4062 s of CPU for the typical run and its five mismatch samples).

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
