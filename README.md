# polder-hold

polder-hold is a differential bootstrapped track-and-hold for the 10-bit, 1 MS/s housekeeping SAR
ADC of an optical-transceiver chip, in IHP SG13G2. The analog part runs on sg13_hv MOS at 3.3 V
(3.0 to 3.6 V, -40 to 125 C) with cap_cmim sampling capacitors and rppd resistors. The input is
sampled on the bottom plates of 1 pF per side and held by a fully differential folded-cascode
amplifier in flip-around, so the held output equals the sampled input with no capacitor ratio.
Every switch on the amplifier's summing nodes, and every reset of the outputs and of the CMFB's
sense plates, is a PMOS, so the radiation-induced leakage of NMOS switches does not drain the held
charge there. Two NMOS stay beside the signal while off in hold, the bootstrapped input switches on
the bottom plates and the test mux on the outputs, and the tid bench counts both with the input
moving through hold. The summing-node PMOS take their gates' high level from an on-chip rail at
vcm + (vdda - vcm)/4, so no off switch there sees more than vdda with the input at either rail.
A sequencer in SystemVerilog on sg13g2_stdcell at 1.2 V runs conversion mode and a production test
mode, in which a tester measures the dielectric absorption of the sampling capacitors as a loss
tangent.

## 1 Block diagram

The signal path and the phase generation are shown below. Each block is one subcircuit under
spice/, and five of them (bootswitch, caparray, holdamp, cmfb and bias) are drawn and simulated
from their extracted layout. gaterail, the rppd divider that sets the summing-node switches' gate
level, feeds phasegen.

```
 vinp --Rs--> bootswitch --+                       +--> outp --> SAR 2 pF --+
 vinn --Rs--> bootswitch --+-> caparray <-> holdamp +--> outn --> SAR 2 pF --+--> testmux --> atp, atn (10 pF)
                                  ^  ^         ^  ^
 vcm (1.2 V reference) -----------+  |  cmfb --+  +-- bias (constant gm, start-up)
                                     |
 clk_s, clk --> sequencer (1.2 V) --trk, rst, tmx--> kit buffers --> phasegen (3.3 V) <-- gaterail
                                                       p1, p1e, p2, po, prst, ptm and complements
```

## 2 Results

The table below gives each row of the specification and of the project at the typical corner
and at its worst corner, with every drawn leaf extracted (capacitance only) and phasegen and
testmux as schematics. All figures come from `bash .ci/run` in a fresh clone of commit
44b1523, which ended with SIGNOFF PASS for all six configurations. doc/datasheet.rst gives
every row at every corner.

| row | limit | typ | worst | where |
|---|---|---|---|---|
| function_typ | <= 3.5 mV | 1.17 | 1.17 | typ |
| function | <= 3.5 mV | 1.17 | 1.24 | ff_hot |
| settle | <= 0.8 mV | 0.162 | 0.163 | ss_cold |
| sfdr | >= 64 dB | 102.0 | 97.55 | ff_hot |
| sfdr_mismatch | >= 64 dB | 102.7 | 102.7 | typ sample 4 |
| sfdr_typ (stretch) | >= 70 dB | 102.0 | 102.0 | typ |
| droop | <= 0.5 mV | - | 0.0009 | ff_hot sample 4 |
| tand | <= 20 % | 0.639 | 1.01 | ss_cold |
| tand_hot (stretch) | <= 20 % | - | 0.626 | ss_hot |
| pm_diff | >= 55 deg | 68.45 | 67.70 | ff_cold cload=2p |
| pm_cm | >= 55 deg | 83.87 | 83.38 | ss_cold cload=2p |
| startup | <= 5 us | 0.126 | 0.216 | ss_hot |
| power | <= 2.5 mW | 1.23 | 1.23 | typ |
| model | <= 1.0 | 0.0985 | 0.126 | ss_cold |
| logic | <= 0 | 0 | 0 | typ |
| flow_slack_slow | >= 0 ns | 0.391 | 0.391 | typ |
| flow_slack_fast | >= 0 ns | 0.132 | 0.132 | typ |
| flow_violations | <= 0 | 0 | 0 | typ |
| sar_capture | <= 3.5 mV | 1.16 | 1.16 | typ |
| reset_exit | <= 330 mV | 1.82 | 2.29 | ff_hot |
| overrange_recovery | <= 3.5 mV | 1.77 | 1.92 | ff_hot |
| tid_error | <= 3.5 mV | 2.46 | 2.53 | ss_hot |
| noise_estimate | <= 200 uV | 121.0 | 146.7 | ff_hot |
| bootswitch: hold_error | <= 3.5 mV | 1.00 | 1.12 | ff_hot |
| caparray: hold_error | <= 3.5 mV | 1.01 | 1.14 | ff_hot |
| holdamp: pm_diff | >= 55 deg | 66.74 | 65.83 | ff_cold cload=2p |
| cmfb: pm_cm | >= 55 deg | 83.74 | 83.18 | ss_cold cload=2p |
| bias: startup | <= 5 us | 0.126 | 0.216 | ss_hot |

Every row holds its limit. The items still open (device stress in overrange and in phasegen,
phasegen's gap window, the typical run of the sfdr target at reltol 1e-5) are listed in
signoff/pending, which CI prints.

## 3 Set-up and test

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen, KLayout, OpenROAD
and Yosys with the stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2), Tcl 8.6, GNU make,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace
(`signoff help`). `make plots` also needs gnuplot-nox and `make reset-rail` needs patch, both
from the Debian archive.

```
bash .ci/run                      # installs what is missing, then runs make test
make test                         # Tcl tests, make check-nets, then signoff run of the six configurations
make sim CORNER=ss_cold           # the whole circuit (function bench) at one corner
make testmode TS=100n TH=51.2u    # one test-mode measurement on the model (VIEW=transistors: the circuit)
make tandelta READINGS=tm.csv     # the tester's tan d fit; without READINGS, the model's readings over the grid
make model-check CORNER=ss_cold   # the model against the transistors at one corner
make logic                        # sequencer testbench, reset test and the OpenROAD flow
make layout                       # draws the five leaves into build/layout
make check-nets                   # extracts the drawn leaves and checks the nets that benches name inside them
make stress                       # every device's voltages in the whole circuit at ff_cold
make sfdr-precise                 # sfdr at ss_hot, ff_hot and typ with two mismatch samples, at reltol 1e-5
make reset-rail                   # the test-mode reset from railed outputs with an offset planted in a copy
make crossings                    # block benches at the crossings of the ranges, into doc/corners.rst
make plots                        # the datasheet's plots, into doc/
```

signoff/polder-hold.toml holds the whole circuit, the model, the logic and every row (kind
models). signoff/bootswitch.toml, caparray.toml, holdamp.toml, cmfb.toml and bias.toml each
judge one drawn leaf alone (kind analog: DRC, LVS, extraction and one row). All six include
signoff/spice.toml, the simulator options, and run side by side. tools/tester.toml and
tools/stress.toml are not sign-off configurations: make testmode, make tandelta and make stress
run single benches of them.

`make test` ends with signoff's verdict for each configuration. Only SIGNOFF PASS on the last
line is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending,
which .ci/run prints.

## 4 Documents

- doc/datasheet.rst: the datasheet, with every row at every corner, its view and the run that
  made it.
- doc/design_review.rst: the findings of the design reviews and the run that covers each.
- doc/design_failures.rst: each design failure met, with its cause and fix.
- doc/corners.rst: the block benches at the crossings of the specification's ranges.
