# Devrez build and verification

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WAKE := wake_tone wake_2m5 wake_40m wake_idle
BLOCKS := gmcell postamp detector comparator bias_trim porting
CORNER ?= tt

.PHONY: all setup sim test unit signoff blocks $(BLOCKS) sizing clean

all: test

# Check the tools and install the Debian packages the project uses
setup:
	@command -v tclsh >/dev/null || { apt-get update && apt-get install -y tcl; }
	@echo 'package require tcltest' | tclsh >/dev/null || { apt-get update && apt-get install -y tcl; }
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "setup: $(SIGNOFF) is not on PATH"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: PDK_ROOT has no ihp-sg13g2"; exit 1; }

# Run the whole receiver at the typical corner
sim: setup
	@for bench in $(WAKE); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim signoff/devrez.toml $$bench --corner $(CORNER) || exit 1; \
	done

# Run the unit tests, then the sign-off on every configuration
test: unit signoff

unit: setup
	tclsh tests/neag2.test
	tclsh tests/benches.test

signoff: setup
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
