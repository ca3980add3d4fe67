# Pyras build and checks

BUILD := build
RTL := rtl/sequencer.sv
PYTHON ?= python3

.PHONY: all rtl test test-rtl test-python convert supply-ripple signoff clean

all: rtl

rtl: $(BUILD)/rtl/sequencer_cosim.vvp $(BUILD)/rtl/sequencer.json

# d_cosim model of the sequencer
$(BUILD)/rtl/sequencer_cosim.vvp: $(RTL) benches/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# Synthesis check
$(BUILD)/rtl/sequencer.json: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang $(RTL); synth -top pyras_sequencer; check -assert; write_json $@"

$(BUILD)/rtl/sequencer_tb.vvp: $(RTL) tests/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

test: test-rtl test-python

test-rtl: $(BUILD)/rtl/sequencer_tb.vvp
	vvp -n $< | tee $(BUILD)/rtl/sequencer_tb.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/sequencer_tb.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/rtl/sequencer_tb.log

test-python:
	$(PYTHON) -m pytest -q tests

# One corner of the converter benches while designing
CORNER ?= tt
convert: rtl
	bash benches/run_bench.sh signoff/pyras.toml convert $(CORNER)

supply-ripple: rtl
	bash benches/run_bench.sh signoff/pyras.toml supply_ripple $(CORNER)

signoff: rtl
	signoff run signoff/pyras.toml

clean:
	rm -rf $(BUILD)
