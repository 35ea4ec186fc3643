# ------------------------------------------------------------------------------
# bench_reset.tcl : Icarus reset test of coeffshift_ctrl
# ------------------------------------------------------------------------------

proc bench_reset {} {
    set sources [lsort [glob [file join $bench::root rtl *.sv]]]
    set testbench [file join $bench::root tb coeffshift_ctrl_reset_tb.sv]
    if {[catch {exec iverilog -g2012 -o reset.vvp $testbench {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n reset.vvp 2>@1} output]} {
        error "vvp failed: $output"
    }
    bench::write_file reset.log $output
    set values [bench::values $output]
    bench::figure unknown_outputs [bench::value $values unknown_outputs]
    bench::figure checked_outputs [bench::value $values checked_outputs]
}
