# ------------------------------------------------------------------------------
# aperture.tcl : slicer sampling instants from pad ramps
# ------------------------------------------------------------------------------

namespace eval aperture {
    variable code 83
    # ramp slope at the source, about half of it at the pad, and half length
    variable slope 0.8e9
    variable half 150e-12
    # ramp crossings at the slicer input, from its clock crossing
    variable first -36e-12
    variable last 72e-12
    # 4 ps steps across the window where every corner's flips lie (10 to
    # 40 ps), 8 ps outside it
    variable dense_first 0
    variable dense_last 48e-12
    variable step 4e-12
    variable coarse_step 8e-12
    # clock input, 1 GHz from the first rising edge
    variable period 1e-9
    variable start 0.5e-9
    variable edge 60e-12
    # pad source level on the +h1 slicer's threshold, from the paths run
    variable pad ""
    # slicer, input node, threshold node behind its cal mux, latch output, clock
    variable slicers {
        ep xeven.in_p xeven.ref_p qp_even even
        en xeven.in_n xeven.ref_n qn_even even
        el xerr.in_l  xerr.ref_l  ql      even
        ec xerr.in_c  xerr.ref_c  qc      even
        eh xerr.in_h  xerr.ref_h  qh      even
        op xodd.in_p  xodd.ref_p  qp_odd  odd
        on xodd.in_n  xodd.ref_n  qn_odd  odd
    }
}

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# Ramp source around 0 V: each crossing {time sense} ramps from -sense to
# +sense times the swing over two half lengths, and the level holds between.
# The source starts at 0 V, where the operating point sets the pad on the
# threshold.
proc aperture::ramp_source {crossings} {
    variable slope
    variable half
    set swing [expr {$slope * $half}]
    lassign [lindex $crossings 0] time sense
    set points [list 0 0 [format %.6e [expr {$time - 3 * $half}]] 0]
    foreach crossing $crossings {
        lassign $crossing time sense
        lappend points [format %.6e [expr {$time - $half}]] [format %.6f [expr {-$sense * $swing}]]
        lappend points [format %.6e [expr {$time + $half}]] [format %.6f [expr {$sense * $swing}]]
    }
    return "vramp pad_src pad_dc pwl([join $points])\n"
}

# Clock input source from its edges {time level}, linear edges of 60 ps.
proc aperture::clock_source {edges} {
    variable edge
    set points [list 0 0]
    set level 0
    foreach item $edges {
        lassign $item time next
        lappend points [format %.6e [expr {$time - $edge / 2}]] [expr {$level ? "{vdd}" : 0}]
        lappend points [format %.6e [expr {$time + $edge / 2}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "vclk clk_src 0 pwl([join $points])\n"
}

# Control lines that set the pad on the +h1 slicer's threshold from two
# operating points, and the pad's share of its source.
proc aperture::centre {} {
    set text "op\nlet thr = v(xeven.thr_p)\nlet pad = v(pad)\n"
    append text "set thr_v = \"\$&thr\"\nset pad0_v = \"\$&pad\"\n"
    append text "alter vpad_dc dc=0.1\nop\n"
    append text "let divider = (v(pad) - \$pad0_v) / 0.1\nset divider_v = \"\$&divider\"\n"
    append text "let pad_dc = 0.1 * (\$thr_v - \$pad0_v) / (v(pad) - \$pad0_v)\n"
    append text "set pad_dc_v = \"\$&pad_dc\"\n"
    append text "alter vpad_dc dc=\$pad_dc_v\n"
    append text "echo \"pad_dc_v = \$pad_dc_v\"\necho \"divider = \$divider_v\"\n"
    return $text
}

# pad: control lines that set vpad_dc before the transient.
proc aperture::simulate {name crossings edges tstop signals pad} {
    variable code
    set nodes [join [bench::code_nodes $code 8]]
    bench::write_params {}
    bench::write_file aperture_stim.spice \
        "[aperture::ramp_source $crossings][aperture::clock_source $edges]"
    set deck [bench::stage_map aperture [dict create CODE $nodes TSTOP [format %.4e $tstop] \
        TMAX 10p DATA $name.dat SIGNALS [join $signals] PAD $pad]]
    file rename -force $deck $name.sp
    set values [bench::values [bench::ngspice $name.sp]]
    if {abs([bench::value $values pad_error_mv]) > 1.0} {
        error "$name.sp: pad [bench::value $values pad_error_mv] mV off the threshold"
    }
    return $values
}

proc aperture::write_lines {name lines} {
    bench::write_file $name "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Path and clock delays
# ------------------------------------------------------------------------------

# Clocks held while two ramps cross each half's inputs, even slicers in
# precharge first and odd ones after, then four clock edges. Writes
# aperture_paths.txt and returns the clock delays.
proc aperture::paths {} {
    variable slicers
    set crossings {{0.8e-9 1} {1.5e-9 -1} {2.8e-9 1} {3.5e-9 -1}}
    set edges {{2.1e-9 1} {4.0e-9 0} {4.5e-9 1} {5.0e-9 0} {5.5e-9 1} {6.0e-9 0}}
    set signals {v(pad_src) v(pad_dc) v(clk_src) v(clk_even) v(clk_odd) v(pad)}
    foreach {name input threshold output clock} $slicers {
        lappend signals v($input) v($threshold)
    }
    set values [aperture::simulate aperture_paths $crossings $edges 6.4e-9 $signals \
        [aperture::centre]]
    variable pad [dict create pad_dc_v [bench::value $values pad_dc_v] \
        divider [bench::value $values divider]]

    set lines {}
    foreach crossing $crossings {
        lappend lines [join $crossing]
    }
    aperture::write_lines aperture_cal_ramps.txt $lines
    set output [bench::python -m coeffshift.aperture paths --data aperture_paths.dat \
        --ramps aperture_cal_ramps.txt --slicers {*}[aperture::names] --vdd [bench::vdd] \
        --even-clock 5.5e-9 --odd-clock 6.0e-9 --held 3.95e-9 --out aperture_paths.txt \
        --kick aperture_kick.txt]
    return [bench::values $output]
}

proc aperture::names {} {
    variable slicers
    set names {}
    foreach {name input threshold output clock} $slicers {
        lappend names $name:$clock
    }
    return $names
}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

# Two blocks of cycles, the first with rising ramps at clk_even and falling
# ones at clk_odd and the second the other way round, each ramp crossing the
# slicer inputs at the next offset from its clock crossing.
proc aperture::sweep {delays} {
    variable first
    variable last
    variable dense_first
    variable dense_last
    variable step
    variable coarse_step
    variable period
    variable start
    variable slicers

    set offsets {}
    for {set offset [expr {$dense_first - $coarse_step}]} {$offset >= $first - 1e-15} \
        {set offset [expr {$offset - $coarse_step}]} {
        set offsets [linsert $offsets 0 $offset]
    }
    for {set offset $dense_first} {$offset <= $dense_last + 1e-15} {set offset [expr {$offset + $step}]} {
        lappend offsets $offset
    }
    for {set offset [expr {$dense_last + $coarse_step}]} {$offset <= $last + 1e-15} \
        {set offset [expr {$offset + $coarse_step}]} {
        lappend offsets $offset
    }
    set count [llength $offsets]
    set even_clock [dict get $delays even_clock_delay_s]
    set odd_clock [dict get $delays odd_clock_delay_s]
    set even_path [dict get $delays even_path_delay_s]
    set odd_path [dict get $delays odd_path_delay_s]

    set cycles [expr {2 * $count + 4}]
    set edges {}
    for {set k 0} {$k < $cycles} {incr k} {
        set rise [expr {$start + $k * $period}]
        lappend edges [list $rise 1] [list [expr {$rise + $period / 2}] 0]
    }
    set crossings {}
    set plan {}
    set block_b [expr {$count + 3}]
    for {set i 0} {$i < $count} {incr i} {
        set offset [lindex $offsets $i]
        foreach {k sense} [list [expr {2 + $i}] 1 [expr {$block_b + $i}] -1] {
            set even_edge [expr {$start + $k * $period + $even_clock}]
            set odd_edge [expr {$start + ($k + 0.5) * $period + $odd_clock}]
            set even_cross [expr {$even_edge + $offset - $even_path}]
            set odd_cross [expr {$odd_edge + $offset - $odd_path}]
            lappend crossings [list $even_cross $sense] [list $odd_cross [expr {-$sense}]]
            lappend plan [format "even %d %.6e" $sense $even_cross]
            lappend plan [format "odd %d %.6e" [expr {-$sense}] $odd_cross]
        }
    }
    # turn from the low level of block A to the high one of block B mid-gap
    set turn [expr {$start + ($count + 2) * $period + $period / 4}]
    lappend crossings [list $turn 1]
    set crossings [lsort -real -index 0 $crossings]
    aperture::write_lines aperture_plan.txt $plan

    set signals {v(clk_even) v(clk_odd)}
    foreach {name input threshold output clock} $slicers {
        lappend signals v($output)
    }
    lappend signals v(xeven.in_p) v(xeven.ref_p) v(xeven.in_n) v(xeven.ref_n) \
        v(xerr.in_c) v(xerr.ref_c)
    # the paths run's pad level, which is the same circuit at the same instant
    variable pad
    aperture::simulate aperture_sweep $crossings $edges [expr {$start + $cycles * $period}] \
        $signals "alter vpad_dc dc=[dict get $pad pad_dc_v]"
    return [bench::values [bench::python -m coeffshift.aperture sweep --data aperture_sweep.dat \
        --plan aperture_plan.txt --paths aperture_paths.txt --slicers {*}[aperture::names] \
        --vdd [bench::vdd] --kick aperture_kick.txt --out aperture.json]]
}

# Writes aperture.json in the run folder and returns the figures.
proc aperture::measure {} {
    set delays [aperture::paths]
    set figures [aperture::sweep $delays]
    return [dict merge $delays $figures]
}
