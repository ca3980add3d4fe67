#!/usr/bin/env bash
# Runs one converter bench at one corner through signoff sim and shows its conversions as they land.
# Usage: benches/run_bench.sh CONFIG BENCH CORNER [signoff sim options]
# Exits 0 when the bench wrote its figures, whatever signoff says of rows that have no figure yet.
set -uo pipefail
config=${1:?config} bench=${2:?bench} corner=${3:?corner}
shift 3
out=build/sim/$bench-$corner
log=$out/spec/$bench/$corner/command.log

mkdir -p build/sim
signoff sim "$config" "$bench" --corner "$corner" --out "$out" "$@" > "$out.signoff.log" 2>&1 &
signoff_pid=$!
tail -F -n +1 --pid="$signoff_pid" "$log" 2>/dev/null
wait "$signoff_pid"
signoff_status=$?

echo "== signoff sim (exit status $signoff_status)"
cat "$out.signoff.log"
status_file=$out/spec/$bench/$corner/bench_status
if [ ! -f "$status_file" ]; then
    echo "$bench at $corner: the bench wrote no status, so it did not finish"
    exit 1
fi
if [ "$(cat "$status_file")" != "ok" ]; then
    echo "$bench at $corner: $(cat "$status_file")"
    exit 1
fi
echo "$bench at $corner: every conversion finished and the figures above were printed"
