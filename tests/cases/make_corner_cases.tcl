#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# make_corner_cases.tcl : block-run inputs of each corner for the logic bench
# ------------------------------------------------------------------------------
# Runs the blocks bench and the tail bench at tt, ss_hot and ff_cold through
# signoff, copies the blocks run's pulse.json, strobe.json and dac.json into
# corner_CORNER/ and writes the tail run's tail.json there with an "about"
# key that names its source. Run it from the project's root:
#   tclsh tests/cases/make_corner_cases.tcl [-only blocks|tail] [-tail FOLDER] [FOLDER]
# With FOLDER, the blocks files are taken from FOLDER/CORNER of an earlier
# run, and with -tail FOLDER, tail.json from FOLDER/CORNER. -only leaves the
# other bench's files as they are.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

proc usage {} {
    puts stderr "usage: make_corner_cases.tcl \[-only blocks|tail\] \[-tail FOLDER\] \[FOLDER\]"
    exit 2
}

set only {}
set tail_from {}
set blocks_from {}
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -only {
            set argv [lassign $argv only]
            if {$only ni {blocks tail}} {
                usage
            }
        }
        -tail {
            set argv [lassign $argv tail_from]
            if {$tail_from eq {}} {
                usage
            }
        }
        default {
            if {$blocks_from ne {} || [string match -* $word]} {
                usage
            }
            set blocks_from $word
        }
    }
}

# Folder of one bench's files at a corner, from an earlier run or a new one
proc run_folder {bench corner from} {
    if {$from ne {}} {
        return [file join $from $corner]
    }
    set run [file join build sim-$bench-$corner]
    file delete -force $run

    # A missed row exits non-zero, and the files are still the bench's
    # figures; a run that broke off leaves its files missing.
    if {[catch {exec signoff sim signoff/coeffshift.toml $bench --corner $corner --out $run \
                    >@ stdout 2>@ stderr} message]} {
        puts stderr "make_corner_cases.tcl: $bench at $corner exited non-zero ($message)"
    }
    set found [glob -nocomplain -directory $run -type d */$bench/$corner]
    if {[llength $found] == 1} {
        return [lindex $found 0]
    }
    return $run
}

proc source_file {run name} {
    set path [file join $run $name]
    if {![file exists $path]} {
        puts stderr "make_corner_cases.tcl: no $name in $run"
        exit 1
    }
    return $path
}

foreach corner {tt ss_hot ff_cold} {
    set target [file join tests cases corner_$corner]
    file mkdir $target

    if {$only ne "tail"} {
        set run [run_folder blocks $corner $blocks_from]
        foreach name {pulse.json strobe.json dac.json} {
            file copy -force [source_file $run $name] [file join $target $name]
        }
        puts "corner_$corner from $run"
    }

    # tail.json is one JSON object; the note goes in as its first key
    if {$only ne "blocks"} {
        set run [run_folder tail $corner $tail_from]
        set handle [open [source_file $run tail.json]]
        set text [string trim [read $handle]]
        close $handle
        if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"} {
            puts stderr "make_corner_cases.tcl: $run/tail.json is not a JSON object"
            exit 1
        }
        set about "\"about\": \"tail bench at $corner, written by tests/cases/make_corner_cases.tcl\", "
        set handle [open [file join $target tail.json] w]
        puts $handle "\{$about[string range $text 1 end]"
        close $handle
        puts "corner_$corner tail.json from $run"
    }
}
