#!/usr/bin/env bash
# Reset test of the sequencer in Icarus
set -euo pipefail
folder=${SIGNOFF_DIR:?run this bench through signoff}

iverilog -g2012 -Wall -o "$folder/reset_tb.vvp" rtl/sequencer.sv benches/sequencer_reset_tb.sv
vvp -n "$folder/reset_tb.vvp" | tee "$folder/reset_tb.log"

# The figure must come from a finished run
grep -qE '^checks = [1-9][0-9]*$' "$folder/reset_tb.log"
grep -E '^unknown_outputs = [0-9]+$' "$folder/reset_tb.log" >/dev/null
