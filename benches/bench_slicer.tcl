# ------------------------------------------------------------------------------
# bench_slicer.tcl : slicer_pair clock to latched output
# ------------------------------------------------------------------------------

proc bench_slicer {} {
    set values [bench::values [bench::ngspice [bench::stage slicer_ctoq]]]
    set ctoq [bench::value $values ctoq_ps]
    if {$ctoq <= 0} {
        error "slicer_ctoq.sp: clock to output of $ctoq ps"
    }
    bench::figure ctoq_ps [format %.1f $ctoq]
}
