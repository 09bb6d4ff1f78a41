#!/usr/bin/env tclsh
# Known answers of the held-level measurement: tclsh tests/test_pam4_levels.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches pam4_levels.tcl]
set cases [file join $root tests cases]
source [file join $root tests harness.tcl]

proc run_case {name} {
    global script cases
    return [run_command [list tclsh $script [file join $cases $name]]]
}

proc expect {name wanted} {
    expect_figures $name [run_case $name] $wanted
}

proc refuse {name} {
    lassign [run_case $name] status figures output
    check "$name is refused" [expr {$status != 0 && ![dict exists $figures rlm]}]
}

# KNOWN ANSWERS
expect levels_ideal.txt {rlm 1.0 1e-4 isi_mv 0.0 0.01 eye_mv 133.3333 0.01 level0_mv -200.0 0.01 level3_mv 200.0 0.01 samples 12 0}
expect levels_compressed.txt {isi_mv 0.0 0.01 rlm 0.947368 1e-4 eye_mv 123.3333 0.01 level3_mv 190.0 0.01}
expect levels_worst_low.txt {isi_mv 30.0 0.01 eye_mv 90.0 0.01 level1_mv -70.0 0.01}
expect levels_worst_high.txt {isi_mv 30.0 0.01 eye_mv 90.0 0.01 level2_mv 70.0 0.01}
expect levels_inverted.txt {eye_mv -133.3333 0.01 rlm 1.0 1e-4 level0_mv 200.0 0.01}

# BROKEN INPUTS
refuse levels_garbled.txt
refuse levels_short.txt
refuse levels_between.txt
refuse no_such_file.txt

puts "pam4_levels: $passed passed, $failed failed"
exit [expr {$failed > 0}]
