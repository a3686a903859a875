#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
root=$PWD
work=$root/build/flow
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
results=$work/results/ihp-sg13g2/trim_sar_top/base
reports=$work/reports/ihp-sg13g2/trim_sar_top/base
logs=$work/logs/ihp-sg13g2/trim_sar_top/base

# Every figure comes from this run, so nothing of an earlier one is kept.
rm -rf "$work"
mkdir -p "$work/timing"

# STOCK FLOW
# Synthesis to the final database, without the flow's own DRC and LVS.
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow stopped, see $work/flow.log" >&2
    exit 1
fi

# TIMING AT EACH CORNER
# One session for each, with that corner's Liberty as the flow used it.
liberty() {
    "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: *//p"
}

for corner in slow fast; do
    lib=$(liberty "${corner^^}_LIB_FILES")
    if [ ! -f "$lib" ]; then
        echo "error: no $corner Liberty from the flow's settings ($lib)" >&2
        exit 1
    fi
    if ! FLOW_RESULTS="$results" TIMING_LIBERTY="$lib" TIMING_SDC="$root/flow/trim_sar.sdc" \
        TIMING_OUT="$work/timing/$corner" \
        openroad -no_init -no_splash -exit flow/timing.tcl > "$work/timing/$corner.log" 2>&1; then
        tail -n 20 "$work/timing/$corner.log" >&2
        echo "error: timing at the $corner corner stopped" >&2
        exit 1
    fi
done

# FIGURES
python3 flow/figures.py "$work/timing" "$reports" "$logs" benches/lib/code_drivers.inc
