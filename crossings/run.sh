#!/usr/bin/env bash
# Stage, calibrate and landing benches at the crossings of the specified supply and
# temperature ranges, and with the passives against the transistors.
set -euo pipefail
cd "$(dirname "$0")/.."
config=crossings/eistak_crossings.toml
jobs="${JOBS:-4}"
out=build/crossings
mkdir -p "$out"

for bench in stage calibrate landing; do
    signoff sim "$config" "$bench" --corner tt,ss,ff --at vdd=1.7,1.9 --at temp=-20,85 -j "$jobs" \
        > "$out/$bench.ranges.txt" 2>&1 || true
    cp build/signoff/eistak_crossings.sim.$bench/spec/values.csv "$out/$bench.ranges.csv" || true
    signoff sim "$config" "$bench" --corner ss_passives_low,ff_passives_high -j "$jobs" \
        > "$out/$bench.passives.txt" 2>&1 || true
    cp build/signoff/eistak_crossings.sim.$bench/spec/values.csv "$out/$bench.passives.csv" || true
done
python3 crossings/table.py "$out" > doc/crossings.md
