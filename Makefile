# =============================================================================
# Makefile    builds, simulations and tests of polder-hold
# =============================================================================

CORNER  ?= typ
CONFIG  := signoff/polder-hold.toml
BUILD   := build
TCLSH   ?= tclsh

LEAVES  := bootswitch phasegen caparray holdamp cmfb bias testmux
NETLIST := $(foreach cell,$(LEAVES),spice/$(cell).spice) spice/th_analog.spice spice/th_top.spice

.PHONY: all rtl da sim test test-tcl signoff clean

all: rtl da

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
da: benches/da.inc benches/da_tand.inc

benches/da.inc: tools/da_gen.tcl $(NETLIST) benches/sarload.inc benches/th_bench.inc
	$(TCLSH) tools/da_gen.tcl $@ xdut xload -- $(NETLIST) benches/sarload.inc benches/th_bench.inc

# The tan d bench runs one copy of the circuit a level.
benches/da_tand.inc: tools/da_gen.tcl $(NETLIST) benches/sarload.inc benches/tand.sp
	$(TCLSH) tools/da_gen.tcl $@ xpos xloadpos xneg xloadneg -- $(NETLIST) benches/sarload.inc benches/tand.sp

# -----------------------------------------------------------------------------
# Simulation and tests
# -----------------------------------------------------------------------------
sim: all
	signoff sim $(CONFIG) function --corner $(CORNER)

test-tcl:
	$(TCLSH) tests/all.tcl

signoff: all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# Both halves run, so a Tcl failure still leaves the sign-off report.
test:
	status=0; \
	$(TCLSH) tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
