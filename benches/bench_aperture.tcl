# ------------------------------------------------------------------------------
# bench_aperture.tcl : slicer sampling instants at this corner
# ------------------------------------------------------------------------------

source [file join $bench::root benches aperture.tcl]

proc bench_aperture {} {
    dict for {name value} [aperture::measure] {
        bench::figure $name $value
    }
}
