# ------------------------------------------------------------------------------
# bench_flow.tcl : coeffshift_ctrl through the stock OpenROAD flow
# ------------------------------------------------------------------------------

proc bench_flow {} {
    set start [clock milliseconds]
    set script [file join $bench::root flow run.sh]
    if {[catch {exec sh $script > flow.log 2>@1} message]} {
        error "flow/run.sh failed: $message (see [file join $bench::dir flow.log])"
    }
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    set reports [file join $bench::root build flow reports]
    set output [bench::python [file join $bench::root benches flow_figures.py] $reports]
    set values [bench::values $output]
    foreach name {route_violations antenna_violations setup_slack_slow_ns hold_slack_slow_ns
                  setup_slack_fast_ns hold_slack_fast_ns} {
        bench::figure $name [bench::value $values $name]
    }
    bench::figure wall_s [format %.1f $wall]
}
