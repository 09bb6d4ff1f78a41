#!/usr/bin/env tclsh
# Known answers of the real-number model's runner: tclsh tests/test_model.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set vvp [file join $root build model pam4_th_model.vvp]
source [file join $root tests harness.tcl]

cd $root
file mkdir [file join $root build model]
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= \
    -l [file join $kit primitives.v] -l [file join $kit sky130_fd_sc_hd.v] \
    -o $vvp rtl/th_cal.sv model/pam4_th_model.sv model/pam4_th_model_run.sv

proc run_case {name mode args} {
    global vvp cases
    return [run_command [list vvp -n $vvp +params=[file join $cases $name] +mode=$mode {*}$args]]
}

proc expect {name mode wanted} {
    expect_figures "$name $mode" [run_case $name $mode] $wanted
}

proc expect_seed {seed trim} {
    lassign [run_case model_cal_noise.txt calibrate +seed=$seed] status figures output
    check "noise: seed $seed gives trim $trim" [expr {$status == 0 && [dict exists $figures trim_code] \
        && [dict get $figures trim_code] == $trim}]
}

proc refuse {name} {
    lassign [run_case $name levels] status figures output
    check "$name is refused" [expr {$status != 0 && [dict size $figures] == 0}]
}

# LEVELS
# Pins at -200, -200/3, 200/3, 200 mV; trim 128 adds d(128) = (w7 - (w0 + ... + w6))/2.
set a [expr {200.0 / 3.0}]
set mid [expr {(80.0 - 79.375) / 2.0}]
expect model_ideal.txt levels [list \
    level0_mv [expr {-200.0 + $mid}] 1e-4 level1_mv [expr {-$a + $mid}] 1e-4 \
    level2_mv [expr {$a + $mid}] 1e-4 level3_mv [expr {200.0 + $mid}] 1e-4 isi_mv 0.0 1e-6]

# b(v) = 0.9*v*(1 - 0.5*v^2): 176.4 mV at 200 mV (172.8 with k3 doubled, 183.6 with its sign turned).
set b3 [expr {0.9 * 200.0 * (1.0 - 0.5 * 0.04)}]
set b2 [expr {0.9 * $a * (1.0 - 0.5 * ($a / 1000.0) ** 2)}]
expect model_compressed.txt levels [list \
    level0_mv [expr {-$b3 + $mid}] 1e-3 level1_mv [expr {-$b2 + $mid}] 1e-3 \
    level2_mv [expr {$b2 + $mid}] 1e-3 level3_mv [expr {$b3 + $mid}] 1e-3 isi_mv 0.0 1e-6]

# out = 0.8*(b(v) + 2 + 1.3125 - 4) + 10
proc chain {v} { expr {0.8 * ($v + 2.0 + 1.3125 - 4.0) + 10.0} }
expect model_chain.txt levels [list \
    level0_mv [chain -200.0] 1e-4 level1_mv [chain [expr {-$a}]] 1e-4 \
    level2_mv [chain $a] 1e-4 level3_mv [chain 200.0] 1e-4 isi_mv 0.0 1e-6]

# A pedestal of -2 mV plus 3% of the tracked value: h = 1.03 t - 2 (0.97 t with the slope's sign
# turned, 1.06 t with it doubled).
proc sloped {v} { global mid; expr {1.03 * ($v + $mid) - 2.0} }
expect model_pedestal_slope.txt levels [list \
    level0_mv [sloped -200.0] 1e-4 level1_mv [sloped [expr {-$a}]] 1e-4 \
    level2_mv [sloped $a] 1e-4 level3_mv [sloped 200.0] 1e-4 isi_mv 0.0 1e-6]

# Memory 0.05: each level follows every level, so b(v_now) - b(v_prev) spreads over 400 mV and
# isi = 0.05*400 = 20 mV. Mean step after the pattern's predecessors: level 0 (0 0 1 2 3 before it)
# -160 mV, level 1 (0 3 1 2) -66.67, level 2 (0 1 3 2) +66.67, level 3 (0 1 2 3) +200 mV.
expect model_memory.txt levels [list \
    level0_mv [expr {-200.0 + $mid - 0.05 * 160.0}] 1e-4 level1_mv [expr {-$a + $mid - 0.05 * $a}] 1e-4 \
    level2_mv [expr {$a + $mid + 0.05 * $a}] 1e-4 level3_mv [expr {200.0 + $mid + 0.05 * 200.0}] 1e-4 \
    isi_mv 20.0 1e-4]

# Track settling takes back part of the step: (0.05 - 0.02)*400 = 12 mV (28 with the sign turned).
expect model_settle.txt levels [list \
    isi_mv 12.0 1e-4 level0_mv [expr {-200.0 + $mid - 0.03 * 160.0}] 1e-4]

# CALIBRATE
# Out at trim t: 23.4 + 0.625*t - 79.6875 mV. Search 1 keeps the largest c with out(2c+1) <= th0,
# search 2 the largest with out(2c+1) < th1; trim = c1 + c2 + 2.
# th0 = +3, th1 = -3: c1 = 46, c2 = 42, trim 90, out -0.0375 mV; at trim 128 out = 23.7125 mV.
# Release at 20 ns, bias_ok at 200 ns: 18 cycles, 2 + 1 + 16 + 56 + 1 for the synchroniser, the
# settling and the searches.
expect model_cal_symmetric.txt calibrate {
    trim_code 90 0 residual_mv 0.0375 1e-4 precal_mv 23.7125 1e-4 cal_cycles 93 0}
# +5/-1 and -1/+5 end on the same code, out +1.8375 mV (a threshold read with its sign turned in
# the swapped state would give 95/3.0875 and 85/-3.1625).
expect model_cal_high_low.txt calibrate {trim_code 93 0 residual_mv 1.8375 1e-4}
expect model_cal_low_high.txt calibrate {trim_code 93 0 residual_mv 1.8375 1e-4}

# Comparator noise (2 mV rms): the same seed gives the same calibration; seeds 2 and 3 (by the
# standard's $dist_normal) give trim 93 and 94, so +seed reaches the draw.
lassign [run_case model_cal_noise.txt calibrate +seed=7] status first output
lassign [run_case model_cal_noise.txt calibrate +seed=7] status second output
check "noise: one seed, one result" [expr {[dict exists $first trim_code] && $first eq $second}]
expect_seed 2 93
expect_seed 3 94

# BROKEN INPUTS
refuse model_missing.txt
refuse model_garbled.txt
refuse model_unknown.txt
refuse no_such_file.txt

puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
