# Shared by the Tcl known-answer tests: run a command, read its "name = number" lines, count checks.

set passed 0
set failed 0

# Runs a command; returns its exit status, its figures as a dict, and its output.
proc run_command {command} {
    set status [catch {exec {*}$command 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return [list $status $figures $output]
}

proc check {title ok} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAILED: $title" }
}

# Checks that a run succeeded and printed each {key value tolerance} of wanted.
proc expect_figures {title result wanted} {
    lassign $result status figures output
    check "$title runs" [expr {$status == 0}]
    foreach {key value tolerance} $wanted {
        set ok [expr {[dict exists $figures $key] && abs([dict get $figures $key] - $value) <= $tolerance}]
        check "$title $key = $value" $ok
        if {!$ok} { puts $output }
    }
}
