#!/bin/sh
# ------------------------------------------------------------------------------
# logic_bench.sh  controller benches in Verilator and Icarus
# ------------------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# Calibration bench, compiled by Verilator. Icarus needs about 5 ms a sample,
# too slow for its 200000-sample cases. The held start-up inputs run as a
# second part beside the rest.
rm -rf "$work/sar_ctrl_tb_obj"
verilator --binary --timing --timescale 1ns/1ps --build-jobs 1 --top-module sar_ctrl_tb \
    --Mdir "$work/sar_ctrl_tb_obj" -o sar_ctrl_tb \
    "$root/rtl/sar_ctrl.sv" "$root/tb/sar_ctrl_tb.sv" > "$work/sar_ctrl_tb_build.log" 2>&1 \
    || { cat "$work/sar_ctrl_tb_build.log" >&2; exit 1; }
"$work/sar_ctrl_tb_obj/sar_ctrl_tb" +part=held > "$work/sar_ctrl_tb_held.log" &
held=$!
"$work/sar_ctrl_tb_obj/sar_ctrl_tb" +part=main > "$work/sar_ctrl_tb_main.log"
wait $held

# Reset test in Icarus, which keeps unknowns
iverilog -g2012 -o "$work/sar_ctrl_reset_tb.vvp" "$root/rtl/sar_ctrl.sv" "$root/tb/sar_ctrl_reset_tb.sv"
vvp -n "$work/sar_ctrl_reset_tb.vvp" > "$work/sar_ctrl_reset_tb.log"

# Self-checking bench of the controller with the converter model, in Icarus.
# It has no corner, so the model takes the design estimate of its parameters.
iverilog -g2012 -o "$work/model_logic_tb.vvp" \
    "$root/rtl/sar_ctrl.sv" "$root/model/sar_adc_model.sv" "$root/tb/model_tb.sv"
vvp -n "$work/model_logic_tb.vvp" +case=logic +params="$root/model/design.params" \
    > "$work/model_logic_tb.log"

# One figure from both parts: the sum of the line that each part prints once.
# A part that crashed prints no line, and the run then fails.
both_parts() {
    total=0
    for part in main held; do
        file="$work/sar_ctrl_tb_$part.log"
        if [ "$(grep -c "^$1 = " "$file")" != 1 ]; then
            echo "logic_bench: $file has no single '$1' line" >&2
            exit 1
        fi
        total=$((total + $(grep "^$1 = " "$file" | sed 's/.*= //')))
    done
    echo "$1 = $total"
}

grep -h '^FAIL' "$work/sar_ctrl_tb_main.log" "$work/sar_ctrl_tb_held.log" >&2 || true
both_parts controller_failures

# Listed misses count apart from the failures, with their detail on stderr
grep -h '^listed_miss ' "$work/sar_ctrl_tb_main.log" "$work/sar_ctrl_tb_held.log" >&2 || true
both_parts listed_misses

# A part stops on its thousandth failure, before the calibration figures
if ! grep -h '^bench stopped' "$work/sar_ctrl_tb_main.log" "$work/sar_ctrl_tb_held.log" >&2; then
    grep -h -E '^(r1[12]|startup)_[a-z0-9_]+_worst_lsb = ' "$work/sar_ctrl_tb_main.log" \
        "$work/sar_ctrl_tb_held.log"
fi

grep '^FAIL' "$work/model_logic_tb.log" >&2 || true
grep '^failures = ' "$work/model_logic_tb.log"

grep '^reset_unknowns = ' "$work/sar_ctrl_reset_tb.log"
grep '^reset_sample_high = ' "$work/sar_ctrl_reset_tb.log"
