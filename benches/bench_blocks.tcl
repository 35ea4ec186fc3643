# ------------------------------------------------------------------------------
# bench_blocks.tcl : block runs, budget model and training
# ------------------------------------------------------------------------------

source [file join $bench::root benches lane.tcl]
source [file join $bench::root benches blocks.tcl]
source [file join $bench::root benches bench_dac.tcl]
source [file join $bench::root benches strobe.tcl]
source [file join $bench::root benches aperture.tcl]
source [file join $bench::root benches noise.tcl]
source [file join $bench::root benches flip.tcl]
source [file join $bench::root benches bench_tail.tcl]

# The flip check reads the block runs that this bench makes anyway, so it
# runs here rather than in a bench of its own that would make them again.
# The training here trains the tail on this corner's tail table.
proc bench_blocks {} {
    set figures [blocks::run -noise -tail]
    dict for {name value} $figures {
        bench::figure $name $value
    }
    dict for {name value} [flip::check] {
        bench::figure flip_$name $value
    }
}
