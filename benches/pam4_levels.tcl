#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "pam4_levels: $message"
    exit 1
}

# Rows "index vin index vheld" in volts, as the channel bench writes them; # starts a comment.
proc read_samples {path} {
    if {![file readable $path]} { fail "no sample file $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set samples {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} { fail "unparsed line: $line" }
        foreach field $fields {
            if {![regexp $number $field]} { fail "unparsed line: $line" }
        }
        lappend samples [list [lindex $fields 1] [lindex $fields 3]]
    }
    return $samples
}

# LEVEL OF EACH SAMPLE
# The line's ideal levels are -3a, -a, a, 3a; a sample belongs to the nearest.
proc classify {samples} {
    set peak 0.0
    foreach sample $samples {
        set peak [expr {max($peak, abs([lindex $sample 0]))}]
    }
    if {$peak <= 0.0} { fail "the line never left zero" }
    set step [expr {$peak / 3.0}]
    set levels {{} {} {} {}}
    foreach sample $samples {
        lassign $sample vin vheld
        set index [expr {int(round(($vin / $step + 3.0) / 2.0))}]
        if {$index < 0 || $index > 3} { fail "line sample $vin fits no level" }
        if {abs($vin - (2 * $index - 3) * $step) > 0.2 * $step} {
            fail "line sample $vin lies between levels"
        }
        lset levels $index [concat [lindex $levels $index] [list $vheld]]
    }
    return $levels
}

proc mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

proc min_of {values} { return [tcl::mathfunc::min {*}$values] }
proc max_of {values} { return [tcl::mathfunc::max {*}$values] }

proc report {path} {
    set levels [classify [read_samples $path]]
    set means {}
    for {set i 0} {$i < 4} {incr i} {
        set held [lindex $levels $i]
        if {[llength $held] < 2} { fail "level $i has [llength $held] samples, needs 2" }
        lappend means [mean $held]
    }
    lassign $means v0 v1 v2 v3

    # RATIO OF LEVEL MISMATCH (IEEE 802.3 PAM4 definition)
    set mid [expr {($v0 + $v3) / 2.0}]
    if {$v3 - $mid == 0.0} { fail "outer levels are equal" }
    set es1 [expr {($v1 - $mid) / ($v0 - $mid)}]
    set es2 [expr {($v2 - $mid) / ($v3 - $mid)}]
    set rlm [min_of [list [expr {3 * $es1}] [expr {3 * $es2}] [expr {2 - 3 * $es1}] [expr {2 - 3 * $es2}]]]

    # VERTICAL EYE
    # Negative when the levels overlap or come out in the wrong order.
    set gaps {}
    for {set i 0} {$i < 3} {incr i} {
        lappend gaps [expr {[min_of [lindex $levels [expr {$i + 1}]]] - [max_of [lindex $levels $i]]}]
    }
    set eye [min_of $gaps]

    # MEMORY OF THE PREVIOUS SYMBOL
    # Worst peak-to-peak spread of one level's held samples.
    set spreads {}
    foreach held $levels {
        lappend spreads [expr {[max_of $held] - [min_of $held]}]
    }
    set isi [max_of $spreads]

    for {set i 0} {$i < 4} {incr i} {
        puts [format "level%d_mv = %.4f" $i [expr {1000 * [lindex $means $i]}]]
    }
    puts [format "rlm = %.5f" $rlm]
    puts [format "eye_mv = %.4f" [expr {1000 * $eye}]]
    puts [format "isi_mv = %.4f" [expr {1000 * $isi}]]
    puts [format "samples = %d" [expr {[llength [lindex $levels 0]] + [llength [lindex $levels 1]] + [llength [lindex $levels 2]] + [llength [lindex $levels 3]]}]]
}

if {[llength $argv] == 1} {
    report [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    report [file join $env(SIGNOFF_DIR) held.txt]
} else {
    fail "usage: pam4_levels.tcl [SAMPLE_FILE]"
}
