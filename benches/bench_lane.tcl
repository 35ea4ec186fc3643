# ------------------------------------------------------------------------------
# bench_lane.tcl : transistor lane with codes trained on the model
# ------------------------------------------------------------------------------

source [file join $bench::root benches lane.tcl]
source [file join $bench::root benches blocks.tcl]
source [file join $bench::root benches bench_dac.tcl]
source [file join $bench::root benches strobe.tcl]
source [file join $bench::root benches aperture.tcl]

namespace eval lane {
    variable warmup 32
    variable compared 136
    variable drain 24
    variable reset_release 8e-9
}

proc lane::codes {} {
    set text [bench::read_file codes.json]
    set codes [dict create]
    foreach {name key} {ep thr_code_ep en thr_code_en op thr_code_op on thr_code_on
                        el thr_code_el ec thr_code_ec eh thr_code_eh vc vcal_code dly dly_code} {
        if {![regexp "\"$key\"\\s*:\\s*(\[0-9\]+)" $text -> value]} {
            error "codes.json has no $key"
        }
        dict set codes $name $value
    }
    return $codes
}

proc lane::sent {} {
    variable warmup
    variable compared
    variable drain
    set bits [bench::logic_prbs7 [expr {$warmup + $compared + $drain}]]
    bench::write_file sent.txt "[join $bits {}]\n"
    return $bits
}

proc lane::run {} {
    variable ui
    variable warmup
    variable compared
    variable drain
    variable reset_release

    set bits [lane::sent]
    set count [llength $bits]

    set stim [lane::driver dq dq_near $bits]
    append stim [lane::strobe $count]
    append stim "vrst rst_src 0 pwl(0 0 [expr {$reset_release - 30e-12}] 0 [expr {$reset_release + 30e-12}] {vdd})\n"
    append stim "rrst rst_src rst_n 1k\n"
    bench::write_file stim.spice $stim
    bench::write_file lane_inst.spice [lane::instance [lane::codes] vss rst_n]

    set signals {v(rx_clk)}
    for {set i 0} {$i < 8} {incr i} { lappend signals v(rx_data$i) }
    for {set i 0} {$i < 12} {incr i} { lappend signals v(rx_err$i) }
    lappend signals v(xlane.clk_even)
    foreach node $lane::probes {
        lappend signals v(xlane.$node)
    }
    lappend signals v(dq) i(vvdd) i(vvddq) i(vvtt)

    # The MSB current unit's drain of the even +h1 DAC is named xdac_p_d7 only
    # in the extracted pair (xdac_p.d7 in the schematic), so reading it fails
    # unless the lane simulates the drawn pair.
    set extracted_node v(xlane.xeven.xdac_p_d7)
    set write "wrdata lane.dat [join $signals]\n"
    append write "let msb_drain = mean(v(vddq) - $extracted_node)\n"
    append write "echo \"msb_drain_v = \$&msb_drain\""
    set tstop [expr {$count * $ui}]
    set deck [bench::stage_map lane [dict create TSTOP $tstop \
        SAVES "[join $signals] v(vddq) $extracted_node" WRITE $write]]
    # ngspice's own analysis times follow the wall clock, which a loaded
    # machine stretches, so the deck's CPU seconds are taken from the process.
    set before [bench::cpu_seconds]
    set log [bench::ngspice $deck]
    set seconds [expr {[bench::cpu_seconds] - $before}]
    bench::figure extracted_msb_drain_v [format %.4f [bench::value [bench::values $log] msb_drain_v]]
    if {![regexp {Transient analysis time\s*=\s*([0-9.eE+-]+)} $log -> elapsed]} {
        error "lane.sp: no transient analysis time in its log"
    }
    bench::figure transient_cpu_s [format %.1f $seconds]
    bench::figure transient_wall_s [format %.1f $elapsed]
    bench::figure cpu_s_per_bit [format %.3f [expr {$seconds / $count}]]

    return [bench::values [bench::python [file join $bench::root benches lane_figures.py] \
        --data lane.dat --sent sent.txt --warmup $warmup --ui $ui \
        --vdd [bench::vdd] --vddq [bench::vddq] --reset [expr {$reset_release}] \
        --pulse pulse.json --strobe strobe.json --codes codes.json \
        --aperture aperture.json]]
}

proc bench_lane {} {
    lane::sent
    set model [blocks::run --bits sent.txt --warmup $lane::warmup --compared $lane::compared]
    set figures [lane::run]
    dict for {name value} $figures {
        bench::figure $name $value
    }
    set lane_margin [dict get $figures vmargin_mv]
    set model_margin [dict get $model model_vmargin_mv]
    bench::figure model_vmargin_mv $model_margin
    dict for {name value} $model {
        if {[string match aperture_* $name]} {
            bench::figure $name $value
        }
    }
    if {$lane_margin == 0} {
        error "lane margin is zero, agreement undefined"
    }
    bench::figure margin_agreement_pct \
        [format %.2f [expr {100.0 * abs($model_margin - $lane_margin) / abs($lane_margin)}]]
}
