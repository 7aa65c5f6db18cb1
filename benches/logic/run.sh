#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out"

# BUILD
iverilog -g2012 -o "$out/tdc_cal_tb.vvp" \
    "$root/rtl/tdc_cal.sv" "$root/benches/logic/tdc_cal_tb.sv" > "$out/tdc_cal_tb.build.log" 2>&1 \
    || { cat "$out/tdc_cal_tb.build.log" >&2; exit 1; }
iverilog -g2012 -o "$out/tdc_cal_reset_tb.vvp" \
    "$root/rtl/tdc_cal.sv" "$root/rtl/tdc_encode.sv" "$root/benches/logic/tdc_cal_reset_tb.sv" > "$out/tdc_cal_reset_tb.build.log" 2>&1 \
    || { cat "$out/tdc_cal_reset_tb.build.log" >&2; exit 1; }

iverilog -g2012 -o "$out/tdc_encode_tb.vvp" \
    "$root/rtl/tdc_encode.sv" "$root/benches/logic/tdc_encode_tb.sv" > "$out/tdc_encode_tb.build.log" 2>&1 \
    || { cat "$out/tdc_encode_tb.build.log" >&2; exit 1; }

# RUN
vvp -n "$out/tdc_cal_tb.vvp" > "$out/tdc_cal_tb.log" 2>&1 \
    || { cat "$out/tdc_cal_tb.log" >&2; exit 1; }
vvp -n "$out/tdc_cal_reset_tb.vvp" > "$out/tdc_cal_reset_tb.log" 2>&1 \
    || { cat "$out/tdc_cal_reset_tb.log" >&2; exit 1; }
vvp -n "$out/tdc_encode_tb.vvp" > "$out/tdc_encode_tb.log" 2>&1 \
    || { cat "$out/tdc_encode_tb.log" >&2; exit 1; }

# RESULTS
# A bench that stops early prints no result line or no checks, and that is
# reported as an error rather than as a count.
result() {
    local log="$1" name="$2" value
    value="$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)"
    if [[ -z "$value" ]]; then
        echo "run.sh: no '$name' line in $log" >&2
        exit 1
    fi
    echo "$value"
}

for log in "$out/tdc_cal_tb.log" "$out/tdc_cal_reset_tb.log" "$out/tdc_encode_tb.log"; do
    checks="$(result "$log" checks)"
    if [[ "$checks" -eq 0 ]]; then
        echo "run.sh: no checks ran in $log" >&2
        exit 1
    fi
done

cal_failures="$(result "$out/tdc_cal_tb.log" failures)"
encode_failures="$(result "$out/tdc_encode_tb.log" failures)"
failures=$((cal_failures + encode_failures))
unknowns="$(result "$out/tdc_cal_reset_tb.log" reset_unknowns)"

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
