# ------------------------------------------------------------------------------
# bench_pair.tcl : drawn slicer pair alone, clock to latched output
# ------------------------------------------------------------------------------

proc bench_pair {} {
    foreach source {circuits/dfe_mux.spice circuits/latch.spice circuits/tail_eq.spice} {
        file copy -force [file join $bench::root $source] [file join $bench::dir [file tail $source]]
    }

    # Magic's netlist holds every finger as a device of its own, about 2,000
    # in all, which made this run 20 times slower than with the fingers
    # merged as in the lane's copy of the pair.
    bench::python [file join $bench::root tools merge_parallel.py] cells.spice cells_merged.spice
    set values [bench::values [bench::ngspice [bench::stage pair]]]

    # Each edge of each slicer must be found and positive.
    set worst 0
    foreach edge {rise_p fall_p rise_n fall_n} {
        set delay [expr {[bench::value $values $edge] * 1e12}]
        if {$delay <= 0 || $delay > 900} {
            error "pair.sp: $edge clock to output of $delay ps"
        }
        bench::figure ${edge}_ps [format %.1f $delay]
        set worst [expr {max($worst, $delay)}]
    }
    bench::figure ctoq_ps [format %.1f $worst]
    # a split of a few nV must not print as -0.00
    set split [format %.2f [bench::value $values threshold_split_mv]]
    if {$split == 0} {
        set split 0.00
    }
    bench::figure threshold_split_mv $split
}
