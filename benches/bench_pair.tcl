# ------------------------------------------------------------------------------
# bench_pair.tcl : drawn slicer pair alone, clock to latched output
# ------------------------------------------------------------------------------

proc bench_pair {} {
    foreach source {circuits/dfe_mux.spice circuits/latch.spice} {
        file copy -force [file join $bench::root $source] [file join $bench::dir [file tail $source]]
    }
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
    bench::figure threshold_split_mv [format %.2f [bench::value $values threshold_split_mv]]
}
