#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow: bash flow/run.sh [WORK_DIR]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -ge 1 ]; then
    work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
work=$(mkdir -p "$work" && cd "$work" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts in $FLOW_HOME"; exit 1; }
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "flow: no ihp-sg13g2 kit in $PDK_ROOT"; exit 1; }

# The flow shares the machine with the other benches in CI, so it gets two cores at most.
export NUM_CORES=$(( $(nproc) < 2 ? $(nproc) : 2 ))
export TMPDIR=/tmp

results=$work/results/ihp-sg13g2/sequencer/base
final=$work/final
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$final"
mkdir -p "$final"
start=$(date +%s)

# RTL to GDS
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow: the OpenROAD flow failed, see $work/flow.log"
    exit 1
fi

# Gate-level activity
# yosys gives each cell pin a net named INSTANCE/PIN, and the VCD's escaped names lose their
# backslash, so that OpenSTA finds the pins by path.
yosys -q -l "$final/gates.log" -p "read_liberty -ignore_miss_func \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
    read_verilog $results/6_final.v; hierarchy -top pyras_sequencer; flatten -separator /; \
    opt_clean; write_verilog -noattr $final/gates.v"
iverilog -g2012 -o "$final/activity.vvp" "$root/flow/activity_tb.sv" "$final/gates.v"
vvp -n "$final/activity.vvp" +vcd="$final/activity_raw.vcd" >"$final/activity.log" \
    || { tail -n 5 "$final/activity.log"; exit 1; }
sed -E 's/^(\$var wire 1 \S+ )\\/\1/' "$final/activity_raw.vcd" >"$final/activity.vcd"

# The routed netlist must give the RTL's outputs on the same inputs
iverilog -g2012 -o "$final/rtl.vvp" "$root/flow/activity_tb.sv" "$root/rtl/sequencer.sv"
vvp -n "$final/rtl.vvp" >"$final/rtl.log" || { tail -n 5 "$final/rtl.log"; exit 1; }
gates_signature=$(grep '^signature = ' "$final/activity.log" || true)
rtl_signature=$(grep '^signature = ' "$final/rtl.log" || true)
if [ -z "$gates_signature" ] || [ "$gates_signature" != "$rtl_signature" ]; then
    echo "flow: the routed netlist's outputs differ from the RTL's (${gates_signature:-none}, ${rtl_signature:-none})"
    exit 1
fi

# Timing at each corner, power at typical
for corner in slow fast typical; do
    vcd=()
    [ "$corner" = typical ] && vcd=(FLOW_VCD="$final/activity.vcd")
    env FLOW_RESULTS="$results" FLOW_CORNER="$corner" FLOW_SDC="$root/flow/sequencer.sdc" "${vcd[@]}" \
        openroad -no_init -no_splash -threads "$NUM_CORES" -exit "$root/flow/final_report.tcl" \
        >"$final/$corner.rpt" 2>&1 || { tail -n 20 "$final/$corner.rpt"; exit 1; }
done

python3 "$root/flow/figures.py" "$work"
echo "wall_time_s = $(( $(date +%s) - start ))"
