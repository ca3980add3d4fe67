# Pyras build and checks

BUILD := build
RTL := rtl/sequencer.sv
PYTHON ?= python3

.PHONY: all rtl test test-rtl test-python lint convert supply-ripple mismatch slew soa calibration-steps calibrate crossed-corners signoff solver-stops clean

all: rtl layout

rtl: $(BUILD)/rtl/sequencer_cosim.vvp $(BUILD)/rtl/sequencer.json

# d_cosim model of the sequencer
$(BUILD)/rtl/sequencer_cosim.vvp: $(RTL) benches/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# Synthesis check
$(BUILD)/rtl/sequencer.json: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang $(RTL); synth -top pyras_sequencer; check -assert; write_json $@"

$(BUILD)/rtl/sequencer_tb.vvp: $(RTL) benches/calibration_bound.sv tests/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

test: lint test-rtl test-python

lint:
	verilator --lint-only -Wall $(RTL)
	verilator --lint-only -Wall model/pyras_core_model.sv

test-rtl: $(BUILD)/rtl/sequencer_tb.vvp
	vvp -n $< | tee $(BUILD)/rtl/sequencer_tb.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/sequencer_tb.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/rtl/sequencer_tb.log

test-python:
	$(PYTHON) -m pytest -q tests

# One corner of the converter benches while designing
CORNER ?= tt
convert: rtl layout
	bash benches/run_bench.sh signoff/pyras.toml convert $(CORNER)

supply-ripple: rtl layout
	bash benches/run_bench.sh signoff/pyras.toml supply_ripple $(CORNER)

# Long transistor runs, recorded in doc/results
mismatch: rtl layout
	bash benches/run_bench.sh benches/long_runs.toml mismatch tt --samples 4
	bash benches/record.sh mismatch tt

slew: rtl layout
	bash benches/run_bench.sh benches/long_runs.toml slew ss_cold --samples 2
	bash benches/record.sh slew ss_cold

soa: rtl layout
	bash benches/run_bench.sh benches/long_runs.toml soa ff_hot
	bash benches/record.sh soa ff_hot

# The bench compiles its own sequencer images, one a calibration step
calibration-steps: layout
	bash benches/run_bench.sh benches/long_runs.toml calibration_steps tt; \
	status=$$?; bash benches/record.sh calibration_steps tt calibration-steps; exit $$status

# About half a day of one core: the 21 conversions (passes 0 and 1 of each weight and the three test
# inputs) run as many at a time as there are cores
calibrate: layout
	bash benches/run_bench.sh benches/long_runs.toml calibrate tt; \
	status=$$?; bash benches/record.sh calibrate tt; exit $$status

# Every block bench at six crossings of the specified ranges, then zero input alone at the crossing
# that the conversion rows name, two ngspice processes at a time. The record keeps every run,
# misses and runs without figures included, and the target fails on a row without a figure.
CROSSED := benches/crossed_corners.toml
CROSSED_RUNS := $(BUILD)/sim/crossed
CROSSED_CORNERS := ss_cold_high ff_hot_low sf_typ fs_typ ss_bcs_cold_low ff_wcs_hot_high
CROSSED_BENCHES := comparator_noise comparator_decide sar_kick ota_ac ota_offset startup
CROSSED_ZERO := ff_hot_low

crossed-corners: rtl layout
	rm -rf $(CROSSED_RUNS) && mkdir -p $(CROSSED_RUNS)
	echo "$$(date +%s) $$(git describe --always --dirty)" > $(CROSSED_RUNS)/started
	for run in $(foreach bench,$(CROSSED_BENCHES),$(addprefix $(bench):,$(CROSSED_CORNERS))) \
			convert_zero:$(CROSSED_ZERO); do \
		bench=$${run%%:*}; corner=$${run#*:}; \
		signoff sim $(CROSSED) $$bench --corner $$corner -j 2 --out $(CROSSED_RUNS)/$$bench-$$corner \
			> $(CROSSED_RUNS)/$$bench-$$corner.signoff.log 2>&1; \
		echo "$$bench at $$corner (signoff sim exit status $$?):"; \
		grep '^row ' $(CROSSED_RUNS)/$$bench-$$corner.signoff.log | sed 's/^/  /'; \
	done
	$(PYTHON) benches/crossed_record.py $(CROSSED) $(CROSSED_RUNS) doc/results/crossed-corners.md

signoff: rtl layout
	signoff run signoff/pyras.toml

# The record of solver stops from the conversion runs of the last sign-off run (make signoff or CI)
solver-stops:
	$(PYTHON) benches/solver_stops.py $(BUILD)/signoff/pyras/spec

clean:
	rm -rf $(BUILD)

# Integrator layout, drawn by Magic in batch. Magic's GDS lacks two layers of the rhigh
# resistors, which the second step adds.
LAYOUT_GDS := $(BUILD)/layout/integrator.gds
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(BUILD)/layout
	rm -f $(LAYOUT_GDS)
	LAYOUT_GDS=$(LAYOUT_GDS) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integrator.tcl \
		</dev/null >$(BUILD)/layout/magic.log 2>&1
	@test -s $(LAYOUT_GDS) || { echo "Magic wrote no GDS, see $(BUILD)/layout/magic.log"; exit 1; }
	$(PYTHON) layout/resistor_layers.py $(LAYOUT_GDS)

# Picture of the layout for the README, rendered by KLayout from the GDS
.PHONY: layout-png
layout-png: layout
	$(PYTHON) layout/layout_png.py $(LAYOUT_GDS) doc/integrator_layout.png

# Datasheet: tables from their runs (model at tt on the first of two mismatch samples, the OTA loop
# and one transistor conversion at tt), then the curves drawn from the committed tables
DATASHEET_RUNS := benches/datasheet_runs.toml
DATASHEET_BUILD := $(BUILD)/datasheet
DATASHEET_TABLES := doc/results/datasheet

.PHONY: datasheet-data datasheet-model-data datasheet-loop-gain-data datasheet-conversion-data datasheet-plots
datasheet-data: datasheet-model-data datasheet-loop-gain-data datasheet-conversion-data

datasheet-model-data: layout
	signoff sim $(DATASHEET_RUNS) datasheet_model --corner tt --samples 2 -j 1 --out $(DATASHEET_BUILD)/model-tt
	@mkdir -p $(DATASHEET_TABLES)
	cp $(addprefix $(DATASHEET_BUILD)/model-tt/spec/datasheet_model/tt_sample_1/,transfer.csv spectrum.csv sndr.csv) \
		$(DATASHEET_TABLES)/

datasheet-loop-gain-data: layout
	signoff sim $(DATASHEET_RUNS) datasheet_loop_gain --corner tt --out $(DATASHEET_BUILD)/loop-gain-tt
	@mkdir -p $(DATASHEET_TABLES)
	cp $(DATASHEET_BUILD)/loop-gain-tt/spec/datasheet_loop_gain/tt/loop_gain.csv $(DATASHEET_TABLES)/

datasheet-conversion-data: rtl layout
	signoff sim $(DATASHEET_RUNS) datasheet_conversion --corner tt --out $(DATASHEET_BUILD)/conversion-tt
	@mkdir -p $(DATASHEET_TABLES)
	cp $(DATASHEET_BUILD)/conversion-tt/spec/datasheet_conversion/tt/conversion.csv $(DATASHEET_TABLES)/

# matplotlib is needed by the plots alone, so only this target installs it
datasheet-plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) benches/datasheet_plots.py $(DATASHEET_TABLES) doc/datasheet

# Sequencer through the stock OpenROAD flow on ihp-sg13g2, and the picture of its routed layout
FLOW_WORK := $(BUILD)/flow
FLOW_GDS := $(FLOW_WORK)/results/ihp-sg13g2/sequencer/base/6_final.gds

.PHONY: flow flow-png
flow:
	bash flow/run.sh $(FLOW_WORK)

$(FLOW_GDS): $(RTL) $(wildcard flow/*)
	bash flow/run.sh $(FLOW_WORK)

flow-png: $(FLOW_GDS)
	$(PYTHON) layout/layout_png.py $(FLOW_GDS) doc/sequencer_layout.png routed
