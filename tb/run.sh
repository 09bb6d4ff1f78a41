#!/bin/sh
# Calibration logic benches: self-checking bench, then the reset test.
set -e
cd "$(dirname "$0")/.."
mkdir -p build/tb
iverilog -g2012 -o build/tb/th_cal_tb.vvp rtl/th_cal.sv tb/th_cal_tb.sv
vvp -n build/tb/th_cal_tb.vvp
iverilog -g2012 -o build/tb/th_cal_reset_tb.vvp rtl/th_cal.sv tb/th_cal_reset_tb.sv
vvp -n build/tb/th_cal_reset_tb.vvp
