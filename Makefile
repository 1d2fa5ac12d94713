# Devrez build and verification

SIGNOFF ?= signoff
export PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WAKE := wake_tone wake_2m5 wake_40m wake_idle
BLOCKS := gmcell postamp detector comparator bias_trim porting
CORNER ?= tt

.PHONY: all setup sim sim-mc threshold-mc crossings test unit signoff blocks $(BLOCKS) sizing clean

all: test

# Check the tools and install the Debian packages the project uses
setup:
	@command -v tclsh >/dev/null || { apt-get update && apt-get install -y tcl; }
	@echo 'package require tcltest' | tclsh >/dev/null || { apt-get update && apt-get install -y tcl; }
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "setup: $(SIGNOFF) is not on PATH"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: PDK_ROOT has no ihp-sg13g2"; exit 1; }
	@command -v magic >/dev/null || { echo "setup: magic is not on PATH"; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "setup: $(PYTHON_EXE) has no klayout module"; exit 1; }

# Run the four wake testbenches side by side at one corner, without mismatch samples
sim: setup
	@rm -rf build/sim && mkdir -p build/sim
	@pids=""; for bench in $(WAKE); do \
		( $(SIGNOFF) sim signoff/devrez.toml $$bench --corner $(CORNER) --samples 0 -j 1 \
			--out build/sim/$$bench > build/sim/$$bench.log 2>&1; status=$$?; \
		  echo "== $$bench at $(CORNER)"; cat build/sim/$$bench.log; exit $$status ) & \
		pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# Run the wake testbenches with their mismatch samples, about 15 minutes on 8 cores
sim-mc: setup
	$(SIGNOFF) sim signoff/devrez.toml $(WAKE) --out build/sim-mc

# Run the threshold chain with eight mismatch samples at typical, outside the sign-off
threshold-mc: setup
	$(SIGNOFF) sim benches/threshold_mc.toml threshold --out build/threshold-mc

# Run the block testbenches once at the crossings of the supply, temperature and passive ranges
CROSSINGS := gmcell postamp detector comparator bias_trim trim cmfb threshold
crossings: setup
	$(SIGNOFF) sim benches/crossings.toml $(CROSSINGS) --out build/crossings/blocks
	$(SIGNOFF) sim benches/crossings.toml wake_2m5 --corner ff_hot_low --out build/crossings/wake_2m5

# Run the unit tests, then the sign-off on every configuration
test: unit signoff

unit: setup
	tclsh tests/neag2.test
	tclsh tests/benches.test
	tclsh tests/threshold.test
	tclsh tests/rules.test

signoff: setup layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Run the block testbenches, outside the sign-off
blocks: $(BLOCKS)

$(BLOCKS): setup
	$(SIGNOFF) sim benches/blocks.toml $@ --corner $(CORNER)

# Print the receiver's sizing table
sizing: setup
	tclsh sizing/neag2.tcl

clean:
	rm -rf build

.PHONY: rules layout plots

# Test the kit-rule measure on its generated layouts
rules: setup
	tclsh tests/rules.test

# Draw the gyrator core, measure its kit rules and plot it
layout: setup
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/gyrator.tcl < /dev/null
	@test -s build/layout/gyrator.gds || { echo "layout: Magic wrote no build/layout/gyrator.gds"; exit 1; }
	$(PYTHON_EXE) layout/rules.py build/layout/gyrator.gds gyrator
	$(PYTHON_EXE) layout/plot.py build/layout/gyrator.gds gyrator build/layout/gyrator.png

# Plot the drawn core for the documents
plots: layout
	$(PYTHON_EXE) layout/plot.py build/layout/gyrator.gds gyrator doc/gyrator.png 800
