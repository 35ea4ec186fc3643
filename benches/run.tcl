#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl : command bench runner for signoff
# ------------------------------------------------------------------------------
# Usage: tclsh benches/run.tcl BENCH
# Runs in $SIGNOFF_DIR and prints "name = value" figures on stdout.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/run.tcl BENCH"
    exit 2
}
set bench [lindex $argv 0]
set script [file join $root benches bench_$bench.tcl]
if {![file exists $script]} {
    puts stderr "run.tcl: no bench named $bench"
    exit 2
}

if {[catch {
    bench::setup $root
    source $script
    bench_$bench
    bench::figure cpu_s [format %.1f [bench::cpu_seconds]]
} message options]} {
    puts stderr "run.tcl: $bench failed: $message"
    exit 1
}
exit 0
