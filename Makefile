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
	@for tool in openvaf iverilog vvp yosys openroad; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; \
	done
	@test -f "$$FLOW_HOME/Makefile" || { echo "setup: FLOW_HOME has no stock flow"; exit 1; }

# Build the drawn core and the flag's gate-level netlist where a fresh clone has neither
build/layout/gyrator.gds:
	$(MAKE) layout

build/logic/wake_flag.sp:
	$(MAKE) logic

# Run the four wake testbenches side by side at one corner, without mismatch samples
sim: setup build/layout/gyrator.gds build/logic/wake_flag.sp
	@rm -rf build/sim && mkdir -p build/sim
	@pids=""; for bench in $(WAKE); do \
		( $(SIGNOFF) sim signoff/devrez.toml $$bench --corner $(CORNER) --samples 0 -j 1 \
			--out build/sim/$$bench > build/sim/$$bench.log 2>&1; status=$$?; \
		  echo "== $$bench at $(CORNER)"; cat build/sim/$$bench.log; exit $$status ) & \
		pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# Run the wake testbenches with their mismatch samples, about 15 minutes on 8 cores
sim-mc: setup build/layout/gyrator.gds build/logic/wake_flag.sp
	$(SIGNOFF) sim signoff/devrez.toml $(WAKE) --out build/sim-mc

# Run the threshold chain with eight mismatch samples at typical, outside the sign-off
threshold-mc: setup
	$(SIGNOFF) sim benches/threshold_mc.toml threshold --out build/threshold-mc

# Run the block testbenches at the passives against the transistors and at fast and cold, the
# whole receiver at the hot, low-supply and cold, high-supply ends of each process and at the
# passive crossings, and wake_tone's mismatch rows at ss with low-resistance passives, hot
CROSSINGS := gmcell postamp detector comparator bias_trim trim steps cmfb threshold
CROSSING_BLOCKS := ss_passive_low,ss_passive_low_hot,ff_passive_high,ff_cold_high
CROSSING_ENDS := tt_hot_low,tt_cold_high,ss_hot_low,ss_cold_high,ff_hot_low,ff_cold_high,ss_passive_low_hot,ff_passive_high
# A testbench that fails at a crossing is recorded, and the whole receiver's runs still follow.
crossings: setup build/layout/gyrator.gds build/logic/wake_flag.sp
	-$(SIGNOFF) sim benches/crossings.toml $(CROSSINGS) --corner $(CROSSING_BLOCKS) \
		--out build/crossings/blocks
	-$(SIGNOFF) sim benches/crossings.toml wake_tone --corner ss_passive_low_hot \
		--out build/crossings/mismatch
	$(SIGNOFF) sim benches/crossings.toml wake_tone wake_2m5 --corner $(CROSSING_ENDS) --samples 0 \
		--out build/crossings/wake

# Run the unit tests, then the sign-off on every configuration
test: unit signoff

unit: setup
	tclsh tests/neag2.test
	tclsh tests/benches.test
	tclsh tests/threshold.test
	tclsh tests/rules.test
	tclsh tests/logic.test
	tclsh tests/flow.test
	tclsh tests/model.test
	tclsh tests/results.test
	tclsh tests/headroom.test

signoff: setup layout logic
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

.PHONY: rules layout plots logic

# Run the wake flag through the stock flow and write its gate-level subcircuit
logic: setup
	tclsh flow/run.tcl build/logic/flow
	tclsh flow/spice.tcl build/logic/flow/results/ihp-sg13g2/wake_flag/base/6_final.v \
		build/logic/wake_flag.sp wake_flag cmp clr_n wake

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

.PHONY: plot-setup plots-test bandpass-plot model-plots selectivity-plot wake-delay-plot trip-plot

PLOT := tclsh doc/plots/plot.tcl
PLOT_CORNERS := tt ss_cold ff_hot
MODEL_DIR ?= build/model
FIGURE_DIR ?= doc
REVISION = $(shell git describe --always --dirty 2>/dev/null || echo unknown)

# Install gnuplot for the datasheet plots
plot-setup:
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }

# Test the plot script
plots-test: setup plot-setup
	tclsh tests/plots.test

# Plot the band-pass response at the three corners, with the core extracted
bandpass-plot: setup plot-setup layout
	rm -rf build/plots/bandpass
	$(SIGNOFF) sim benches/plots.toml bandpass -j 2 --out build/plots/bandpass
	$(PLOT) gather --out build/plots/bandpass.csv --series corner \
		$(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/bandpass/spec/bandpass/$(corner)/bandpass.csv)
	$(PLOT) plot --csv build/plots/bandpass.csv --x freq_mhz --y gain_db --series corner --logx \
		--xlabel "Frequency (MHz)" --ylabel "|V(out1)/V(in3)| (dB)" \
		--title "Band-pass response from in3 to node 1 at the trimmed code" \
		--source "extracted gyrator core, schematic elsewhere" \
		--run "make bandpass-plot on $(REVISION)" --out $(FIGURE_DIR)/bandpass.png

# Plot the model's sweeps
model-plots: selectivity-plot wake-delay-plot trip-plot

selectivity-plot: plot-setup
	$(PLOT) plot --csv $(MODEL_DIR)/selectivity.csv --x freq_mhz --y threshold_mv --logx --logy \
		--xlabel "Tone frequency (MHz)" --ylabel "Wake threshold at the pins (mV peak)" \
		--title "Wake threshold against tone frequency" --source "Verilog-A model" \
		--run "make selectivity-plot on $(REVISION) from $(MODEL_DIR)/selectivity.csv" \
		--out $(FIGURE_DIR)/selectivity.png

wake-delay-plot: plot-setup
	$(PLOT) plot --csv $(MODEL_DIR)/delay.csv --x amplitude_mv --y delay_us \
		--xlabel "Tone amplitude at the pins (mV peak)" --ylabel "Delay to the comparator edge (µs)" \
		--title "Wake delay against tone amplitude at 10 MHz" --source "Verilog-A model" \
		--run "make wake-delay-plot on $(REVISION) from $(MODEL_DIR)/delay.csv" \
		--out $(FIGURE_DIR)/wake_delay.png

trip-plot: plot-setup
	$(PLOT) plot --csv $(MODEL_DIR)/trip.csv --x temp_c --y trip_mv --series vdd_v \
		--xlabel "Temperature (°C)" --ylabel "Upper trip at node 1 (mV peak)" \
		--title "Wake threshold at node 1 against temperature and supply" --source "Verilog-A model" \
		--run "make trip-plot on $(REVISION) from $(MODEL_DIR)/trip.csv" \
		--out $(FIGURE_DIR)/trip.png

.PHONY: selectivity trip-sweep delay-sweep model-layout

# Record the model's sweeps at typical, each after its own block runs and fit
# The drawn core is made only when it is missing, because other runs may be reading it.
model-layout: setup build/layout/gyrator.gds

selectivity: setup model-layout
	rm -rf build/model/selectivity-run && mkdir -p build/model
	$(SIGNOFF) sim benches/model.toml selectivity --corner tt -j 2 --out build/model/selectivity-run
	cp build/model/selectivity-run/spec/selectivity/tt/selectivity.csv build/model/selectivity.csv
	cat build/model/selectivity.csv

trip-sweep: setup
	rm -rf build/model/trip-run && mkdir -p build/model
	$(SIGNOFF) sim benches/model.toml trip --corner tt -j 2 --out build/model/trip-run
	cp build/model/trip-run/spec/trip/tt/trip.csv build/model/trip.csv
	cat build/model/trip.csv

delay-sweep: setup model-layout
	rm -rf build/model/delay-run && mkdir -p build/model
	$(SIGNOFF) sim benches/model.toml delay --corner tt -j 2 --out build/model/delay-run
	cp build/model/delay-run/spec/delay/tt/delay.csv build/model/delay.csv
	cat build/model/delay.csv

.PHONY: results headroom

# Print the tables of results from the last sign-off runs, for the README (FORMAT=rst for the datasheet)
FORMAT ?= markdown
RESULTS := tclsh doc/results.tcl
DEVREZ_RUN := --limits signoff/devrez.limits.toml --limits signoff/devrez.toml \
	--values build/signoff/devrez/spec/values.csv --report build/signoff/devrez/report.json --format $(FORMAT)
GYRATOR_RUN := --limits signoff/gyrator.limits.toml --values build/signoff/gyrator/spec/values.csv \
	--report build/signoff/gyrator/report.json --format $(FORMAT)
results:
	@$(RESULTS) corners $(DEVREZ_RUN) --rows f0_untrimmed,f0_shift_100f,thd,thd_stretch,noise,wake_assert_typ,wake_assert,wake_assert_mc,wake_assert_mc_ends,quiet_2m5,quiet_2m5_mc,quiet_2m5_mc_ends,quiet_40m,quiet_idle,quiet_idle_mc,idd,cmfb_pm,bias_startup,model_f0,logic_bench,logic_reset,flow_slack_slow,flow_slack_fast,flow_violations
	@echo
	@$(RESULTS) points $(DEVREZ_RUN) --rows f0,qp,gain_f0,trim_drift,node1_cm,node2_cm,node3_cm,node4_cm
	@echo
	@$(RESULTS) corners $(DEVREZ_RUN) --rows trim_step,trim_rising,trip_high,trip_low,trip_low_over_interferer,wake_tone_margin,wake_2m5_margin,wake_40m_margin,wake_idle_margin,flag_return,quiet_after_clear,core_start_cm1_fast,core_start_cm2_fast,core_start_cm3_fast,core_start_cm4_fast,core_start_cm1_slow,core_start_cm2_slow,core_start_cm3_slow,core_start_cm4_slow,wake_idle_cm1,wake_idle_cm2,wake_idle_cm3,wake_idle_cm4
	@echo
	@$(RESULTS) corners $(GYRATOR_RUN) --rows node4_resonance,node4_cap

# Tabulate the listed devices' margins beyond saturation at the trimmed code, from the schematic, at
# each process at 1.2 V and 27 C and at the twelve supply and temperature ends
HEADROOM_JOBS ?= 4
HEADROOM_CORNERS := tt,ss_cold,ff_hot
headroom: setup
	rm -rf build/headroom
	$(SIGNOFF) sim benches/blocks.toml headroom --corner $(HEADROOM_CORNERS) --at vdd=1.2 --at temp=27 \
		-j $(HEADROOM_JOBS) --out build/headroom/nominal
	$(SIGNOFF) sim benches/blocks.toml headroom --corner $(HEADROOM_CORNERS) --at vdd=1.08,1.32 \
		--at temp=-40,105 -j $(HEADROOM_JOBS) --out build/headroom/ends
	tclsh benches/headroom.tcl table --revision $(REVISION) --command "make headroom" \
		--out doc/headroom.rst build/headroom/nominal build/headroom/ends
