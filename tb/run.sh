#!/bin/sh
# Calibration logic benches: the self-checking bench (th_cal in the loop of the real-number model),
# then the reset test (th_cal alone).
# Each prints its own figure; a failed check is counted there, and a bench that prints no figure
# (a compile error or a crash) fails this script.
cd "$(dirname "$0")/.." || exit 1
mkdir -p build/tb

# th_cal's clock gate comes from the kit's functional Verilog, read as a library.
kit="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

run_bench() {
    name=$1
    figure=$2
    shift 2
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -l "$kit/primitives.v" -l "$kit/sky130_fd_sc_hd.v" \
        -o "build/tb/$name.vvp" rtl/th_cal.sv "$@" "tb/$name.sv" || exit 1
    vvp -n "build/tb/$name.vvp" > "build/tb/$name.log" 2>&1
    cat "build/tb/$name.log"
    grep -q "^$figure = [0-9]" "build/tb/$name.log" || { echo "tb/$name.sv printed no $figure" >&2; exit 1; }
}

run_bench th_cal_tb failures model/pam4_th_model.sv
run_bench th_cal_reset_tb unknown_outputs
