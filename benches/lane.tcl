# ------------------------------------------------------------------------------
# lane.tcl : lane instance, stimulus and code wiring
# ------------------------------------------------------------------------------

namespace eval lane {
    variable ui 500e-12
    variable edge 60e-12
    # comparator inputs behind their cal muxes and the DAC nodes, +h1 and
    # -h1 data slicers and the centre error slicer
    variable probes {
        xeven.in_p xeven.ref_p xeven.thr_p
        xeven.in_n xeven.ref_n xeven.thr_n
        xerr.in_c  xerr.ref_c  xerr.thr_c
    }
    # the model's pulse response is taken where the +h1 slicer's input is
    variable pulse_probe xeven.in_p
    # even data slicers' sampling instant after the clk_even crossing, set by
    # the aperture run at this corner
    variable aperture_ps ""
}

# ------------------------------------------------------------------------------
# Lane instance with static codes
# ------------------------------------------------------------------------------

# codes: dict with ep en op on el ec eh vc (8 bits) and dly (6 bits), and
# optionally tail (6 bits) and pole (3 bits), 0 when absent, which is the lane
# without its tail; cal_en and rst_n are node names.
proc lane::instance {codes cal_en rst_n} {
    set nodes [list dq dqs_t dqs_c vtt vddq vdd vss]
    foreach name {ep en op on el ec eh vc} {
        lappend nodes {*}[bench::code_nodes [dict get $codes $name] 8]
    }
    lappend nodes $cal_en
    lappend nodes {*}[bench::code_nodes [dict get $codes dly] 6]
    foreach {name bits} {tail 6 pole 3} {
        set code [expr {[dict exists $codes $name] ? [dict get $codes $name] : 0}]
        lappend nodes {*}[bench::code_nodes $code $bits]
    }
    lappend nodes $rst_n rx_clk
    for {set i 0} {$i < 8} {incr i} { lappend nodes rx_data$i }
    for {set i 0} {$i < 12} {incr i} { lappend nodes rx_err$i }
    set text "xlane"
    foreach node $nodes {
        append text " $node"
    }
    append text " rx_lane\n"
    return $text
}

# ------------------------------------------------------------------------------
# Driver sources
# ------------------------------------------------------------------------------

# One DRAM driver: PWL between vddq and vddq - drv_swing with 60 ps edges,
# into drv_ohm. The levels stay parameter expressions, so the corner's supply
# and driver.spice set them.
proc lane::driver {name node bits {start 0} {reference 0}} {
    variable ui
    variable edge
    set points [bench::pwl_bits $bits $ui $edge "{vddq}" "{vddq-drv_swing}" $start]
    set text "v${name} ${name}_src $reference pwl(\n"
    foreach {t v} $points {
        append text "+ $t $v\n"
    }
    append text "+ )\n"
    append text "r${name}_drv ${name}_src $node {drv_ohm}\n"
    return $text
}

# Strobe: a 1 GHz clock on both lines, DQS_T rising at the start of each even bit.
proc lane::strobe {count {start 0}} {
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bits [expr {($i + 1) % 2}]
    }
    set inverse {}
    foreach bit $bits {
        lappend inverse [expr {1 - $bit}]
    }
    return [lane::driver dqs_t dqs_t_near $bits $start][lane::driver dqs_c dqs_c_near $inverse $start]
}
