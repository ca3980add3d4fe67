#!/usr/bin/env bash
# Runs one converter bench at one corner through signoff sim and shows its conversions as they land.
# Usage: benches/run_bench.sh CONFIG BENCH CORNER [signoff sim options]
# Exits 0 when every run of the bench wrote its figures, whatever signoff says of rows elsewhere that
# have no figure yet. Results stay in build/sim/BENCH-CORNER.
set -uo pipefail
config=${1:?config} bench=${2:?bench} corner=${3:?corner}
shift 3
out=build/sim/$bench-$corner

# A log left by an earlier run must not be shown as this one's
rm -rf "$out" "$out.signoff.log"
mkdir -p build/sim
signoff sim "$config" "$bench" --corner "$corner" --out "$out" "$@" > "$out.signoff.log" 2>&1 &
signoff_pid=$!

# Lines of a single run as they come; runs under mismatch samples are shown at the end
if [ $# -eq 0 ]; then
    tail -F -n +1 --pid="$signoff_pid" "$out/spec/$bench/$corner/command.log" 2>/dev/null
fi
wait "$signoff_pid"
signoff_status=$?

mapfile -t logs < <(find "$out/spec/$bench" -name command.log | sort)
if [ $# -gt 0 ]; then
    for log in "${logs[@]}"; do
        echo "== $log"
        cat "$log"
    done
fi
echo "== signoff sim (exit status $signoff_status)"
cat "$out.signoff.log"

if [ ${#logs[@]} -eq 0 ]; then
    echo "$bench at $corner: no run started"
    exit 1
fi
failed=0
for log in "${logs[@]}"; do
    status_file=$(dirname "$log")/bench_status
    if [ ! -f "$status_file" ]; then
        echo "$(dirname "$log"): the bench wrote no status, so it did not finish"
        failed=1
    elif [ "$(cat "$status_file")" != "ok" ]; then
        echo "$(dirname "$log"): $(cat "$status_file")"
        failed=1
    fi
done
[ "$failed" -eq 0 ] || exit 1
echo "$bench at $corner: every run finished and printed its figures"
