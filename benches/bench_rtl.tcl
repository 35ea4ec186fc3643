# ------------------------------------------------------------------------------
# bench_rtl.tcl : self-checking cocotb bench of coeffshift_ctrl
# ------------------------------------------------------------------------------

proc bench_rtl {} {
    set output [bench::python [file join $bench::root tb run_rtl.py] rtl_build]
    set values [bench::values $output]
    foreach name {failures checks listed_misses cases cal_fail_flagged words_simulated
                  code_latency_words} {
        bench::figure $name [bench::value $values $name]
    }
}
