#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# trim_timing.tcl : trim bench CPU seconds against its budget
# ------------------------------------------------------------------------------
# Usage: tclsh tools/trim_timing.tcl FOLDER SAMPLES BUDGET_S
# FOLDER is the --out folder of a signoff sim of the trim bench at ss_hot.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/trim_timing.tcl FOLDER SAMPLES BUDGET_S"
    exit 2
}
lassign $argv folder samples budget

set logs [lsort -dictionary [glob -nocomplain [file join $folder spec trim ss_hot_sample_* command.log]]]
if {[llength $logs] != $samples} {
    puts stderr "trim timing: [llength $logs] sample logs in $folder, $samples expected"
    exit 1
}

set status 0
foreach log $logs {
    set sample [file tail [file dirname $log]]
    set in [open $log r]
    set text [read $in]
    close $in
    if {![regexp -line {^cpu_s = ([0-9.]+)$} $text -> seconds]} {
        puts stderr "trim timing: $sample printed no cpu_s (see $log)"
        set status 1
        continue
    }
    set verdict [expr {$seconds <= $budget ? "within" : "over"}]
    puts [format "%-18s %7.1f CPU-s, %s the budget of %s" $sample $seconds $verdict $budget]
    if {$seconds > $budget} {
        set status 1
    }
}
exit $status
