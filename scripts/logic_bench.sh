#!/bin/sh
# ------------------------------------------------------------------------------
# logic_bench.sh  controller benches in Icarus
# ------------------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

for bench in sar_ctrl_tb sar_ctrl_reset_tb; do
    iverilog -g2012 -o "$work/$bench.vvp" "$root/rtl/sar_ctrl.sv" "$root/tb/$bench.sv"
    vvp -n "$work/$bench.vvp" > "$work/$bench.log"
done

# A bench that stops early prints no figure, and grep then fails the run
grep '^FAIL' "$work/sar_ctrl_tb.log" >&2 || true
grep '^controller_failures = ' "$work/sar_ctrl_tb.log"

# Listed misses count apart from the failures, with their detail on stderr
grep '^listed_miss ' "$work/sar_ctrl_tb.log" >&2 || true
grep '^listed_misses = ' "$work/sar_ctrl_tb.log"

grep '^reset_unknowns = ' "$work/sar_ctrl_reset_tb.log"
grep '^reset_sample_high = ' "$work/sar_ctrl_reset_tb.log"
