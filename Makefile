PYTHON    ?= python3
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG_NAMES := $(basename $(notdir $(CONFIGS)))
RTL       := rtl/rumle_ctrl.sv rtl/rumle_table.svh

.PHONY: all build layout table test signoff check demo crossings records plots clean

all: build

# BUILD
build: build/rtl/rumle_cosim.vvp build/flow/rumle_ctrl.sp build/model/rumle_model.vvp layout

build/rtl/rumle_cosim.vvp: bench/rumle_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -I rtl -o $@ bench/rumle_cosim.sv rtl/rumle_ctrl.sv

# The real-number model of the analog half around the same controller RTL.
build/model/rumle_model.vvp: model/rumle_analog_model.sv model/rumle_model.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -I rtl -o $@ model/rumle_analog_model.sv model/rumle_model.sv rtl/rumle_ctrl.sv

# The controller through the stock flow on sky130hd, run afresh whenever an input changes. The
# flow's long log is printed only when it fails.
FLOW_INPUTS := flow/config.mk flow/constraint.sdc flow/export.tcl scripts/flow.sh

build/flow/rumle_ctrl.v: $(FLOW_INPUTS) $(RTL)
	mkdir -p $(@D)
	scripts/flow.sh > build/flow/flow.log 2>&1 || { tail -n 40 build/flow/flow.log; exit 1; }

# The flow writes the ports scalars first, so the subcircuit takes the RTL's order back.
CTRL_PORTS := clk rstn test_en cap_sel rep err9 err8 err7 err6 err5 q qb sample clkc ap bp an bn dout drdy ovr tph

build/flow/rumle_ctrl.sp: build/flow/rumle_ctrl.v rumle/gates.py
	$(PYTHON) -m rumle.gates $< $(KIT_CELLS) --name rumle_ctrl --ports "$(CTRL_PORTS)" --out $@

# The core's layout, drawn with the PDK's device generators in Magic.
layout: build/gds/rumle_core.gds

build/gds/rumle_core.gds: layout/rumle_core.py
	$(PYTHON) layout/rumle_core.py --out $@

# The estimator table is committed; this regenerates it after the nominal noise changes.
table:
	$(PYTHON) -m rumle.table --out rtl/rumle_table.svh

# CHECKS
test: build
	$(PYTHON) -m pytest -q tests

# The configurations run at the same time, each into its own log, which is printed once all are done.
signoff: build
	@echo "== open items (signoff/pending)"
	@grep -v '^[[:space:]]*$$' signoff/pending
	@mkdir -p build/logs
	@status=0; pids=""; \
	for name in $(CONFIG_NAMES); do \
		signoff run signoff/$$name.toml > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $(CONFIG_NAMES); do \
		echo "== signoff run signoff/$$name.toml"; \
		cat build/logs/$$name.log; \
	done; \
	exit $$status

check: test signoff

# The sine at the typical corner, with its codes.
demo: build
	signoff sim signoff/rumle.toml sine --corner tt
	@cat build/signoff/rumle.sim.sine/spec/sine/tt/post.log

# Block benches at the crossings of the specification's ranges, outside CI, two benches at a time.
# The table is written even when a run fails, and then the target fails.
CROSSINGS        := ss_hot ff_hot_low ff_cold ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := sampler comparator offset settling powercell
NOISE_CROSSINGS  := tt_low_cold tt_low_hot tt_high_cold tt_high_hot ss_low_cold ss_high_cold ss_high_hot ff_low_cold ff_high_hot
CROSSING_RUNS    := $(foreach corner,$(CROSSINGS),$(addprefix $(corner).,$(CROSSING_BENCHES))) $(addsuffix .comparator,$(NOISE_CROSSINGS))

crossings: build
	rm -rf build/crossings
	mkdir -p build/crossings
	status=0; \
	printf '%s\n' $(CROSSING_RUNS) | xargs -P 2 -I RUN sh -c \
		'signoff sim -j 1 --samples 0 bench/crossings.toml $${0#*.} --corner $${0%%.*} --out build/crossings/$$0 > build/crossings/$$0.log 2>&1' RUN \
		|| status=1; \
	$(PYTHON) -m rumle.crossings build/crossings --corners $(CROSSINGS) --benches $(CROSSING_BENCHES) \
		--comparator-corners $(NOISE_CROSSINGS) --out build/crossings/table.md || status=1; \
	cat build/crossings/table.md; \
	exit $$status

# Recorded model runs of the design review's cases, outside CI, one at a time with RECORD_JOBS model
# processes each, then the converter at full scale at fast_hot. The tables are printed even when a
# run fails, and then the target fails.
RECORDS     := noise_030 noise_040 noise_052 noise_060 offset_4sigma test_input_21
RECORD_JOBS ?= 4
RECORD_DIR  ?= build/records

records: build
	rm -rf $(RECORD_DIR)
	mkdir -p $(RECORD_DIR)
	@status=0; \
	for bench in $(RECORDS); do \
		echo "== $$bench"; \
		signoff sim -j 1 -D jobs=$(RECORD_JOBS) bench/records.toml $$bench --out $(RECORD_DIR)/$$bench \
			> $(RECORD_DIR)/$$bench.log 2>&1 || status=1; \
		cat $(RECORD_DIR)/$$bench/spec/table.md || status=1; \
	done; \
	echo "== fullscale"; \
	signoff sim -j 1 bench/fullscale.toml fullscale --corner fast_hot --out $(RECORD_DIR)/fullscale \
		> $(RECORD_DIR)/fullscale.log 2>&1 || status=1; \
	cat $(RECORD_DIR)/fullscale/spec/fullscale/fast_hot/post.log $(RECORD_DIR)/fullscale/spec/table.md || status=1; \
	exit $$status

# Code density of one calibrated die of the model, outside CI, for the DNL and INL plot.
.PHONY: linearity
LINEARITY_CORNER ?= tt
LINEARITY_DIR    ?= build/linearity

linearity: build/model/rumle_model.vvp layout
	signoff sim -j 1 -D jobs=2 bench/records.toml linearity --corner $(LINEARITY_CORNER) --out $(LINEARITY_DIR)
	@cat $(LINEARITY_DIR)/spec/linearity/$(LINEARITY_CORNER)/command.log

# Datasheet plots from the spec folders of signoff runs (each bench at each corner in exactly one of
# them) and from the linearity run. The core's picture is rendered first, so that the plots command
# can check that it is not blank.
PLOT_RUNS ?= build/signoff/rumle/spec

plots: build/gds/rumle_core.gds
	$(PYTHON) layout/render.py build/gds/rumle_core.gds doc/core_layout.png --width 2000 --height 480
	$(PYTHON) -m rumle.plots $(PLOT_RUNS) --linearity $(LINEARITY_DIR)/spec/linearity/$(LINEARITY_CORNER) \
		--crossings build/crossings/table.md --layout doc/core_layout.png --out doc

clean:
	rm -rf build
