#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

work="${SIGNOFF_DIR:-build/logic}"
model=model/aquel_model.sv
mkdir -p "$work"
rm -f "$work"/trim_sar_tb.* "$work"/trim_sar_reset_tb.*

# COMPILE
# The RTL has no timescale of its own and takes that of the file before it.
compile() {
    local top=$1
    shift
    if ! iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$work/$top.vvp" "$@" > "$work/$top.compile.log" 2>&1; then
        cat "$work/$top.compile.log" >&2
        echo "error: $top did not compile" >&2
        exit 1
    fi
}

compile trim_sar_tb benches/logic/trim_sar_tb.sv "$model" rtl/trim_sar.sv
compile trim_sar_reset_tb benches/logic/trim_sar_reset_tb.sv rtl/trim_sar.sv

# SIMULATE
# Each testbench ends itself on a watchdog in simulated time. The wall-clock bound only
# catches a loop that stops simulated time.
simulate() {
    local top=$1 status=0
    timeout 600 vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        tail -n 20 "$work/$top.log" >&2
        echo "error: $top stopped with status $status" >&2
        exit 1
    fi
    grep '^FAIL\|^unknown output' "$work/$top.log" >&2 || true
}

simulate trim_sar_tb
simulate trim_sar_reset_tb

# FIGURES
python3 benches/logic/figures.py "$work/trim_sar_tb.log" bench_failures
python3 benches/logic/figures.py "$work/trim_sar_reset_tb.log" reset_unknown_outputs
