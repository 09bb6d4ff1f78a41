#!/bin/sh
# Calibration logic benches: the self-checking bench (th_cal in the loop of the real-number model),
# then the reset test (th_cal alone).
# Each prints its own figure; a failed check is counted there, and a bench that prints no figure
# (a compile error or a crash) fails this script.
cd "$(dirname "$0")/.." || exit 1
mkdir -p build/tb

run_bench() {
    name=$1
    figure=$2
    shift 2
    iverilog -g2012 -o "build/tb/$name.vvp" rtl/th_cal.sv "$@" "tb/$name.sv" || exit 1
    vvp -n "build/tb/$name.vvp" > "build/tb/$name.log" 2>&1
    cat "build/tb/$name.log"
    grep -q "^$figure = [0-9]" "build/tb/$name.log" || { echo "tb/$name.sv printed no $figure" >&2; exit 1; }
}

run_bench th_cal_tb failures model/pam4_th_model.sv
run_bench th_cal_reset_tb unknown_outputs
