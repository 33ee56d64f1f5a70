# Jorwen build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LAYOUT_CELLS := rf_fet det_pair bb_pair
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: setup demo unit layout extract cosim cosim-check logic flow signoff pending test clean step-check crossings chain-mismatch overload bias-shift nqs-check block-currents pictures plots FORCE

setup:
	$(PYTHON) -m pip install --quiet numpy pytest

demo: setup
	$(PYTHON) -m jorwen.demo

# The unit tests also compare the merged extraction with the per-finger one.
unit: setup extract
	$(PYTHON) -m pytest -q tests

# Draw each core cell from its script into build/layout/CELL.gds
# Every cell is redrawn each time, so a patched script never leaves an older drawing in place.
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl FORCE
	@mkdir -p build/layout
	@rm -f $@
	@echo "magic: drawing $*"
	@$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no layout written for $*"; tail -20 build/layout/$*.log; exit 1; }

# Extract the drawn cells with their parallel fingers merged, into build/extract/
extract: layout
	$(PYTHON) -m jorwen.extract

# Compile the correlator for ngspice's d_cosim into build/cosim/
COSIM_SOURCES := rtl/correlator.sv rtl/correlator_cosim.sv

cosim: build/cosim/correlator_cosim.vvp

build/cosim/correlator_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $(COSIM_SOURCES)

# Drive the d_cosim wrapper with the chain's pattern
cosim-check: cosim
	ngspice -b benches/cosim_check.sp

# Correlator testbench on the RTL, and the flow with its gate-level testbench
logic:
	$(PYTHON) -m jorwen.logic_bench

flow:
	$(PYTHON) -m jorwen.flow_bench

# Run every configuration whole, side by side, then list what is still open.
# Each run's output goes to build/runs/NAME.log and is printed whole once all have ended.
signoff: setup layout extract cosim
	@rm -rf build/runs && mkdir -p build/runs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config (log in build/runs/$$name.log)"; \
		{ signoff run $$config > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo; echo "signoff run $$config"; cat build/runs/$$name.log; \
		test "$$(cat build/runs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit signoff

# Records made outside CI
step-check: setup
	$(PYTHON) -m jorwen.step_check

CROSSINGS_JOBS ?= 4

crossings: setup layout extract
	$(PYTHON) -m jorwen.crossings --jobs $(CROSSINGS_JOBS)

chain-mismatch: setup layout
	$(PYTHON) -m jorwen.chain_mismatch

nqs-check: setup layout
	$(PYTHON) -m jorwen.nqs_check

block-currents: setup layout
	$(PYTHON) -m jorwen.block_currents

# Chain at -30, -20 and -10 dBm, and -40 dBm at tt, each on one ngspice thread
# Add OVERLOAD_FLAGS=--reuse to rewrite the record from the runs already made.
OVERLOAD_JOBS ?= 4

overload: setup layout
	$(PYTHON) -m jorwen.overload --jobs $(OVERLOAD_JOBS) $(OVERLOAD_FLAGS)

# Layout pictures for the README and the datasheet
# bb_pair is 300 um tall, so only the centre of its array is shown.
KLAYOUT_PNG := klayout -zz -r layout/png.py

pictures: layout
	$(KLAYOUT_PNG) -rd gds=build/layout/rf_fet.gds -rd png=doc/layout_rf_fet.png
	$(KLAYOUT_PNG) -rd gds=build/layout/det_pair.gds -rd png=doc/layout_det_pair.png
	$(KLAYOUT_PNG) -rd gds=build/layout/bb_pair.gds -rd png=doc/layout_bb_pair.png -rd window=-2,-14,16.4,14

# Trip before and after the bias trim on the mismatch samples
# Narrow it with BIAS_SHIFT_SAMPLES, for example 1-3.
BIAS_SHIFT_SAMPLES ?= 1-20

bias-shift: setup
	$(PYTHON) -m jorwen.bias_shift --samples $(BIAS_SHIFT_SAMPLES) --jobs 2 --out doc/bias_shift.rst

# Datasheet plots from the runs recorded under build/
# Choose some with PLOTS, for example PLOTS=s11,threshold. matplotlib is needed here only.
PLOTS ?= s11,threshold,ber,detected,chain

plots: setup
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m jorwen.plots --only $(PLOTS)

clean:
	rm -rf build

FORCE:
