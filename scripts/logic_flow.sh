#!/usr/bin/env bash
# Stock OpenROAD flow of adc10_logic; prints the routed logic's violations and worst slacks.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/logic_flow}")
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# The work area is emptied first, so it must lie under build/.
case "$work/" in
    "$root/build/"?*) ;;
    *) echo "logic_flow: work area $work is not under $root/build" >&2; exit 2 ;;
esac
rm -rf "$work"
mkdir -p "$work"

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/adc10_logic/config.mk" WORK_HOME="$work" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "logic_flow: the flow failed, log in $work/flow.log" >&2
    exit 1
fi

# FIGURES
cd "$root"
python3 -m scripts.logic_flow_report \
    "$work/reports/sky130hd/adc10_logic/base/6_finish.rpt" \
    "$work/logs/sky130hd/adc10_logic/base/5_2_route.log"
