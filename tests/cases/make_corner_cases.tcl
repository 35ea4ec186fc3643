#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# make_corner_cases.tcl : block-run inputs of each corner for the logic bench
# ------------------------------------------------------------------------------
# Runs the blocks bench at tt, ss_hot and ff_cold through signoff and copies
# its pulse.json, strobe.json and dac.json into corner_CORNER/. Run it from
# the project's root: tclsh tests/cases/make_corner_cases.tcl [FOLDER]
# With FOLDER, the files are taken from FOLDER/CORNER of an earlier run.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

foreach corner {tt ss_hot ff_cold} {
    if {[llength $argv] == 1} {
        set run [file join [lindex $argv 0] $corner]
    } else {
        set run [file join build sim-blocks-$corner]
        exec signoff sim signoff/coeffshift.toml blocks --corner $corner --out $run >@ stdout 2>@ stderr
        set found [glob -nocomplain -directory $run -type d */blocks/$corner]
        if {[llength $found] == 1} {
            set run [lindex $found 0]
        }
    }
    set target [file join tests cases corner_$corner]
    file mkdir $target
    foreach name {pulse.json strobe.json dac.json} {
        set source [file join $run $name]
        if {![file exists $source]} {
            puts stderr "make_corner_cases.tcl: no $name in $run"
            exit 1
        }
        file copy -force $source [file join $target $name]
    }
    puts "corner_$corner from $run"
}
