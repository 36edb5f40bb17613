PYTHON    ?= python3
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL       := rtl/rumle_ctrl.sv rtl/rumle_table.svh

.PHONY: all build table test signoff check demo crossings plots clean

all: build

# BUILD
build: build/rtl/rumle_cosim.vvp build/rtl/rumle_ctrl_gates.sp

build/rtl/rumle_cosim.vvp: bench/rumle_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -I rtl -o $@ bench/rumle_cosim.sv rtl/rumle_ctrl.sv

build/rtl/rumle_ctrl_gates.v: scripts/synth_ctrl.tcl $(RTL)
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl -l build/rtl/synth.log

build/rtl/rumle_ctrl_gates.sp: build/rtl/rumle_ctrl_gates.v rumle/gates.py
	$(PYTHON) -m rumle.gates $< $(KIT_CELLS) --name rumle_ctrl_gates --out $@

# The estimator table is committed; this regenerates it after the nominal noise changes.
table:
	$(PYTHON) -m rumle.table --out rtl/rumle_table.svh

# CHECKS
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "== open items (signoff/pending)"
	@grep -v '^[[:space:]]*$$' signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

# The sine at the typical corner, with its codes.
demo: build
	signoff sim signoff/rumle.toml sine --corner tt
	@cat build/signoff/rumle.sim.sine/spec/sine/tt/post.log

# Block benches at the crossings of the specification's ranges, outside CI.
crossings: build
	signoff sim signoff/rumle.toml comparator sampler --corner slow_cold --at temp=125
	signoff sim signoff/rumle.toml comparator sampler --corner fast_hot --at temp=-40 --at vdd=1.7

# Datasheet plots from the last signoff run; needs matplotlib, which CI does not install.
plots:
	$(PYTHON) -m rumle.plots build/signoff/rumle/spec --out doc

clean:
	rm -rf build
