#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/flow}"
work="$out/orfs"
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME is not set}"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
reports="$work/reports/sky130hd/tdc_logic/base"
logs="$work/logs/sky130hd/tdc_logic/base"

# DRC DECK
# The kit's deck runs on four threads. A copy set to one thread is made for
# this run because every bench gets a single core.
deck="$work/sky130hd.lydrc"
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^threads(1)$' "$deck" || fail "thread count not found in the DRC deck"

# PLACE AND ROUTE
"${flow[@]}" KLAYOUT_DRC_FILE="$deck" finish drc > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; fail "flow failed, see $work/flow.log"; }

# TIMING
"${flow[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=slack > "$work/slack.log" 2>&1 \
    || { tail -n 40 "$work/slack.log" >&2; fail "timing failed, see $work/slack.log"; }

worst() {
    local check="$1" values
    values="$(sed -n "s/^slack $check \(slow\|fast\) \(-\?[0-9.]\+\)\$/\2/p" "$work/slack.log")"
    [[ "$(wc -w <<< "$values")" -eq 2 ]] || fail "no $check slack for both corners in $work/slack.log"
    sort -g <<< "$values" | head -n 1
}

setup="$(worst setup)"
hold="$(worst hold)"

# VIOLATIONS
antenna="$(sed -n 's/^antenna_nets \([0-9]\+\)$/\1/p' "$work/slack.log")"
[[ -n "$antenna" ]] || fail "no antenna count in $work/slack.log"

route="$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
)" || fail "no detailed routing DRC count in $logs/5_2_route.json"

drc="$(python3 - "$reports/6_drc.lyrdb" <<'PY'
import sys
import xml.etree.ElementTree as tree
database = tree.parse(sys.argv[1]).getroot()
if database.tag != "report-database" or database.find("categories") is None:
    sys.exit("not a KLayout report database")
print(len(database.findall("items/item")))
PY
)" || fail "no KLayout DRC report in $reports/6_drc.lyrdb"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((route + antenna + drc))"
