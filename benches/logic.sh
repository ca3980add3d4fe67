#!/usr/bin/env bash
# Sequencer in Icarus: the reset test, then a calibration and conversions on the model
set -euo pipefail
folder=${SIGNOFF_DIR:?run this bench through signoff}

# Reset test
iverilog -g2012 -Wall -o "$folder/reset_tb.vvp" rtl/sequencer.sv benches/sequencer_reset_tb.sv
vvp -n "$folder/reset_tb.vvp" >"$folder/reset_tb.log" || { cat "$folder/reset_tb.log"; exit 1; }

# Model at tt with capacitor mismatch on a fixed seed, the OTA offset at its 3-sigma share, no noise
# The capacitors follow the kit's area and perimeter terms for the drawn sizes, and the gains are
# the tt figures of ota_ac. No block run is made, because only the sequencer is under test here.
parameters="$folder/logic_model.txt"
cat >"$parameters" <<'EOF'
unit_cap_f = 31.1            # 4.5 x 4.5 um
bridge_cap_f = 50.72         # 5.762 x 5.762 um
lsb_parasitic_f = 14.5       # wire and reset switch, estimate
top_parasitic_f = 20         # estimate
feedback_cap_f = 93.3        # three units
sum_parasitic_f = 10         # estimate
ota_gain = 5821              # 75.3 dB
ota_gain_swing = 4169        # 72.4 dB at 0.24 V a side
ota_swing_v = 0.24
vo_limit_v = 0.4
ota_offset_v = 4.22e-3
ota_noise_v = 0
sar_offset_v = 0
sar_noise_v = 150e-6
loop_offset_v = 0
loop_noise_v = 150e-6
matching_pct_um = 1
unit_area_um2 = 20.25
bridge_area_um2 = 33.2
temperature_c = 27
mismatch = 1
noise = 0
EOF
iverilog -g2012 -Wall -o "$folder/logic_tb.vvp" rtl/sequencer.sv benches/calibration_bound.sv model/pyras_core_model.sv \
    benches/logic_tb.sv
vvp -n "$folder/logic_tb.vvp" +pyras_model="$parameters" +pyras_seed=1 >"$folder/logic_tb.log" \
    || { cat "$folder/logic_tb.log"; exit 1; }

grep -hvE '^(failures|unknown_outputs) = ' "$folder/reset_tb.log" "$folder/logic_tb.log" || true

# Figures only from runs that finished
grep -qE '^checks = [1-9][0-9]*$' "$folder/reset_tb.log"
grep -qE '^design_weight_misses = 0$' "$folder/reset_tb.log" \
    || { echo "reset does not restore the design weights"; exit 1; }
grep -qE '^conversions = [1-9][0-9]*$' "$folder/logic_tb.log"
grep -E '^unknown_outputs = [0-9]+$' "$folder/reset_tb.log"
grep -E '^failures = [0-9]+$' "$folder/logic_tb.log"
