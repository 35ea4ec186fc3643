# ------------------------------------------------------------------------------
# bench_blocks.tcl : block runs, budget model and training
# ------------------------------------------------------------------------------

source [file join $bench::root benches lane.tcl]
source [file join $bench::root benches blocks.tcl]
source [file join $bench::root benches bench_dac.tcl]
source [file join $bench::root benches strobe.tcl]
source [file join $bench::root benches aperture.tcl]
source [file join $bench::root benches noise.tcl]

proc bench_blocks {} {
    set figures [blocks::run -noise]
    dict for {name value} $figures {
        bench::figure $name $value
    }
}
