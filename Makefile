# =============================================================================
# Makefile    builds, simulations and tests of polder-hold
# =============================================================================

CORNER  ?= typ
CONFIG  := signoff/polder-hold.toml
CONFIGS := signoff/polder-hold.toml signoff/bootswitch.toml signoff/caparray.toml \
           signoff/holdamp.toml signoff/cmfb.toml signoff/bias.toml
BUILD   := build
TCLSH   ?= tclsh

LEAVES  := bootswitch phasegen gaterail caparray holdamp cmfb bias testmux
NETLIST := $(foreach cell,$(LEAVES),spice/$(cell).spice) spice/th_analog.spice spice/th_top.spice

.PHONY: all rtl da sim test test-tcl signoff configs clean

all: rtl da layout

# -----------------------------------------------------------------------------
# Sequencer RTL for d_cosim
# -----------------------------------------------------------------------------
# The short build resets for 4 cycles, for test-mode benches that start in the reset state.
rtl: $(BUILD)/rtl/sequencer.vvp $(BUILD)/rtl/sequencer_short.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(BUILD)/rtl/sequencer_short.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -P sequencer.RESET_CYCLES=4 -o $@ $<

# -----------------------------------------------------------------------------
# Absorption branches
# -----------------------------------------------------------------------------
da: benches/da.inc benches/da_tand.inc benches/da_testmode.inc benches/da_noise.inc benches/da_model_hold.inc \
    benches/da_hold.inc benches/da_pm.inc benches/da_bootswitch.inc \
    benches/stress_probe.inc benches/stress_phasegen.inc

DA_GEN := tools/da_gen.tcl tools/netlist.tcl

benches/da.inc: $(DA_GEN) $(NETLIST) benches/sarload.inc benches/th_bench.inc
	$(TCLSH) tools/da_gen.tcl $@ xdut xload -- $(NETLIST) benches/sarload.inc benches/th_bench.inc

# The tan d bench runs one copy of the circuit a level.
benches/da_tand.inc: $(DA_GEN) $(NETLIST) benches/sarload.inc benches/tand.sp
	$(TCLSH) tools/da_gen.tcl $@ xpos xloadpos xneg xloadneg -- $(NETLIST) benches/sarload.inc benches/tand.sp

benches/da_testmode.inc: $(DA_GEN) $(NETLIST) benches/sarload.inc benches/testmode.sp
	$(TCLSH) tools/da_gen.tcl $@ xdut xload -- $(NETLIST) benches/sarload.inc benches/testmode.sp

# The noise bench runs a track copy and a hold copy of th_analog.
benches/da_noise.inc: $(DA_GEN) $(NETLIST) benches/sarload.inc benches/noise.sp
	$(TCLSH) tools/da_gen.tcl $@ xtrack xloadtrack xhold xloadhold -- $(NETLIST) benches/sarload.inc benches/noise.sp

# The model's hold run places one th_analog a level.
benches/da_model_hold.inc: $(DA_GEN) $(NETLIST) benches/sarload.inc benches/model_hold.sp
	$(TCLSH) tools/da_gen.tcl $@ xpos xloadpos xneg xloadneg -- $(NETLIST) benches/sarload.inc benches/model_hold.sp

# The hold bench places the blocks at its top level.
HOLD_NETLIST := $(foreach cell,bootswitch phasegen gaterail caparray holdamp cmfb bias,spice/$(cell).spice)
HOLD_ROOTS   := xrail xphase xswp xswn xarr xamp xcmfb xbias xload

benches/da_hold.inc: $(DA_GEN) $(HOLD_NETLIST) benches/sarload.inc benches/hold.inc
	$(TCLSH) tools/da_gen.tcl $@ $(HOLD_ROOTS) -- $(HOLD_NETLIST) benches/sarload.inc benches/hold.inc

# The pm bench holds the hold loop's blocks at its top level.
PM_NETLIST := $(foreach cell,caparray holdamp cmfb bias,spice/$(cell).spice)

benches/da_pm.inc: $(DA_GEN) $(PM_NETLIST) benches/pm.inc
	$(TCLSH) tools/da_gen.tcl $@ xarr xamp xcmfb xbias -- $(PM_NETLIST) benches/pm.inc

# The bootswitch bench loads each switch with a cap_cmim of its own.
benches/da_bootswitch.inc: $(DA_GEN) spice/bootswitch.spice benches/bootswitch.sp
	$(TCLSH) tools/da_gen.tcl $@ xduta xdutb xcsa xcsb -- spice/bootswitch.spice benches/bootswitch.sp

# The stress probe reads every sg13_hv device of the whole circuit, and the phasegen bench
# reads its own.
benches/stress_probe.inc: tools/stress_gen.tcl tools/netlist.tcl $(NETLIST) benches/th_bench.inc
	$(TCLSH) tools/stress_gen.tcl --window conversion --window testmode --window vss --window vdda --window split \
	    $@ xdut -- $(NETLIST) benches/th_bench.inc

benches/stress_phasegen.inc: tools/stress_gen.tcl tools/netlist.tcl spice/phasegen.spice benches/phasegen.sp
	$(TCLSH) tools/stress_gen.tcl --window conversion --window reset $@ xdut -- spice/phasegen.spice benches/phasegen.sp

# -----------------------------------------------------------------------------
# Named nets of the drawn leaves
# -----------------------------------------------------------------------------
# signoff extract writes each drawn leaf's flat netlist to build/extracted.
DRAWN := bootswitch caparray holdamp cmfb bias

.PHONY: check-nets
check-nets: da layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(TCLSH) tools/net_check.tcl $(foreach cell,$(DRAWN),$(cell)=$(BUILD)/extracted/$(cell).spice)

# -----------------------------------------------------------------------------
# Layout of the drawn leaves
# -----------------------------------------------------------------------------
# core.tcl draws bootswitch and caparray, and each other leaf has a script of its own, all
# sharing layout/draw.tcl. Magic exits 0 after a script error, so each recipe checks that its
# cells were written.
MAGIC      ?= magic
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE       := $(BUILD)/layout/bootswitch.gds $(BUILD)/layout/caparray.gds
LAYOUT     := $(foreach cell,$(DRAWN),$(BUILD)/layout/$(cell).gds)

.PHONY: layout layout-png
layout: $(LAYOUT)

$(CORE) &: layout/core.tcl layout/draw.tcl
	rm -f $(CORE)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	for gds in $(CORE); do test -s $$gds || { echo "missing $$gds"; exit 1; }; done

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@ || { echo "missing $@"; exit 1; }

layout-png: doc/layout.png

doc/layout.png: tools/layout_png.py $(LAYOUT)
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT) $@

# -----------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# -----------------------------------------------------------------------------
CROSSINGS_OUT ?= $(BUILD)/crossings/runs

.PHONY: crossings
crossings: rtl
	$(TCLSH) tools/crossings.tcl --out $(CROSSINGS_OUT)

# -----------------------------------------------------------------------------
# Reset from the railed state, outside CI
# -----------------------------------------------------------------------------
# A copy of the tree with tests/cases/reset_rail.patch (1 mV of offset, outputs railed at the
# start, a 20 us reset) runs the tan d bench beside the unpatched tree, both on schematics.
RAIL_OUT    ?= $(BUILD)/reset_rail
RAIL_CORNER ?= ss_cold

.PHONY: reset-rail
reset-rail: rtl da
	rm -rf $(RAIL_OUT)
	mkdir -p $(RAIL_OUT)/copy
	git ls-files -z | tar --null -cf - -T - | tar -xf - -C $(RAIL_OUT)/copy
	cd $(RAIL_OUT)/copy && patch -s -p1 < tests/cases/reset_rail.patch
	$(MAKE) --no-print-directory -C $(RAIL_OUT)/copy rtl da
	cd $(RAIL_OUT)/copy && signoff sim signoff/polder-hold.toml tand --corner $(RAIL_CORNER) --schematic \
	    --out $(abspath $(RAIL_OUT))/railed
	signoff sim $(CONFIG) tand --corner $(RAIL_CORNER) --schematic --out $(RAIL_OUT)/reference

# -----------------------------------------------------------------------------
# Device stress, outside CI
# -----------------------------------------------------------------------------
# Every device's voltages at ff_cold, the highest supply with the fastest edges.
STRESS_CORNER ?= ff_cold

.PHONY: stress
stress: all
	signoff sim tools/stress.toml stress --corner $(STRESS_CORNER) --schematic --out $(BUILD)/stress

# -----------------------------------------------------------------------------
# SFDR at reltol 1e-5, outside CI
# -----------------------------------------------------------------------------
# At CI's reltol 1e-4 a held value can move by about 90 uV, a floor near 77 dB under sfdr, so
# the switches' -78 dBc budget is read here at a tenth of it: both hot corners and mismatch at
# typical, each in its own folder and side by side. signoff draws two samples at the least, and
# they bring their corner's nominal run along, so the typical folder holds all three.
PRECISE_OUT     ?= $(BUILD)/sfdr-precise
PRECISE_RELTOL  ?= 1e-5
PRECISE_CORNERS ?= ss_hot ff_hot typ
PRECISE_SAMPLES ?= 2

.PHONY: sfdr-precise
sfdr-precise: all
	rm -rf $(PRECISE_OUT)
	mkdir -p $(PRECISE_OUT)
	pids=""; \
	for corner in $(PRECISE_CORNERS); do \
	  samples=0; [ $$corner = typ ] && samples=$(PRECISE_SAMPLES); \
	  signoff sim $(CONFIG) sfdr --corner $$corner --samples $$samples -j $$((samples + 1)) \
	    -D reltol=$(PRECISE_RELTOL) \
	    --out $(PRECISE_OUT)/$$corner > $(PRECISE_OUT)/$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "sfdr at reltol $(PRECISE_RELTOL), against the switches' budget of -78 dBc:"; \
	for corner in $(PRECISE_CORNERS); do \
	  awk -F, '$$1 ~ /^sfdr/ && !seen[$$2]++ { printf "  %-20s %s dB\n", $$2, $$3 }' \
	    $(PRECISE_OUT)/$$corner/spec/values.csv || status=1; \
	done; \
	exit $$status

# -----------------------------------------------------------------------------
# Tester's commands
# -----------------------------------------------------------------------------
# The arguments are read before anything is built, so a bad TS or TH fails at once.
TS    ?=
TH    ?=
LEVEL ?= 0.9
VIEW  ?= model
TESTMODE_ARGS = --ts "$(TS)" --th "$(TH)" --level "$(LEVEL)" --view "$(VIEW)" --corner "$(CORNER)"

.PHONY: testmode tandelta model-check
testmode:
	$(TCLSH) tools/testmode.tcl --check $(TESTMODE_ARGS)
	$(MAKE) --no-print-directory all
	$(TCLSH) tools/testmode.tcl $(TESTMODE_ARGS)

# With no READINGS the model's readings over the whole grid at CORNER are written and fitted.
ifdef READINGS
tandelta:
	$(TCLSH) tools/tandelta.tcl $(READINGS)
else
tandelta: all
	$(TCLSH) tools/model_readings.tcl --corner $(CORNER) --out $(BUILD)/tandelta
endif

model-check: all
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(BUILD)/signoff/model-check

# -----------------------------------------------------------------------------
# Sequencer testbench, reset test and flow
# -----------------------------------------------------------------------------
# signoff judges the rows logic, flow_slack_slow, flow_slack_fast and flow_violations.
.PHONY: logic
logic:
	signoff sim $(CONFIG) logic flow --out $(BUILD)/signoff/logic

# -----------------------------------------------------------------------------
# Datasheet plots, outside CI
# -----------------------------------------------------------------------------
# One sfdr run at ff_hot (about 10 minutes of CPU) beside the settle sequence at every corner.
PLOTS_OUT ?= $(BUILD)/plots

.PHONY: plots
plots: all
	$(TCLSH) tools/plots.tcl --out $(PLOTS_OUT)

# -----------------------------------------------------------------------------
# Simulation and tests
# -----------------------------------------------------------------------------
sim: all
	signoff sim $(CONFIG) function --corner $(CORNER)

test-tcl:
	$(TCLSH) tests/all.tcl

# The configurations run side by side, since the drawn leaves' runs are short and would
# otherwise wait for the whole circuit's. The whole circuit takes twelve jobs, so that its ten
# sfdr runs, the longest, start together, and each leaf two. Each log is printed whole once every
# run has ended.
JOBS_WHOLE := 12
JOBS_LEAF  := 2

signoff: all
	mkdir -p $(BUILD)/logs
	pids=""; \
	for config in $(CONFIGS); do \
	  jobs=$(JOBS_LEAF); [ $$config = $(CONFIG) ] && jobs=$(JOBS_WHOLE); \
	  signoff run -j $$jobs $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# Every part runs, so one failure still leaves the others' reports.
test:
	status=0; \
	$(TCLSH) tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory check-nets || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

configs:
	@echo $(CONFIGS)

clean:
	rm -rf $(BUILD)
