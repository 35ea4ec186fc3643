# ------------------------------------------------------------------------------
# bench_tail.tcl : tail equaliser amplitude, pole, kernel and timing
# ------------------------------------------------------------------------------

namespace eval tail {
    variable period 1e-9
    # first clk_in rise, and the decisions' changes after each rise
    variable first 1e-9
    variable even_lead 0.45e-9
    variable odd_lead 0.95e-9
    variable edge 40e-12
    # four decisions held at zero, then PRBS7 from a seed whose first bits
    # hold no long run, so that every kernel tap is determined
    variable preamble {0 0 0 0}
    variable prbs 64
    variable seed 0x35
    variable tail_code 32
    # The slicers' sampling instant after their clock crossing, from the
    # aperture bench on the drawn pair at each corner.
    variable aperture [dict create tt 23.4e-12 ss_hot 33.3e-12 ff_cold 17.7e-12]
    variable swept_poles {0 7}
    variable bit_rate 2e9
}

# ------------------------------------------------------------------------------
# Response at each pole code
# ------------------------------------------------------------------------------

proc tail::bits {} {
    variable preamble
    variable prbs
    variable seed
    return [concat $preamble [bench::prbs7 $prbs $seed]]
}

# Clock and decision sources: bit 2k leaves the even slicer after clk_even's
# k-th rise, bit 2k+1 the odd one after clk_odd's.
proc tail::stimulus {bits} {
    variable period
    variable first
    variable even_lead
    variable odd_lead
    variable edge
    set vdd [bench::vdd]
    set even {}
    set odd {}
    foreach {a b} $bits {
        lappend even $a
        lappend odd $b
    }
    set text "vclk clk_src 0 pulse(0 $vdd $first 60p 60p [expr {$period / 2 - 60e-12}] $period)\n"
    append text "vqe qe_src 0 pwl([join [bench::pwl_bits $even $period $edge $vdd 0 [expr {$first + $even_lead}]]])\n"
    append text "vqo qo_src 0 pwl([join [bench::pwl_bits $odd $period $edge $vdd 0 [expr {$first + $odd_lead}]]])\n"
    bench::write_file tail_stim.spice $text
}

proc tail::response {pole bits} {
    variable tail_code
    variable aperture
    variable first
    variable period
    set tstop [expr {$first + ([llength $bits] / 2 + 1) * $period}]
    set deck [bench::stage_map tail [dict create \
        TAIL_CODE [join [bench::code_nodes $tail_code 6]] \
        POLE_CODE [join [bench::code_nodes $pole 3]] \
        TSTOP [format %.4e $tstop] TMAX 20p FROM [format %.4e $first] DATA tail_$pole.dat]]
    file rename -force $deck tail_$pole.sp
    set values [bench::values [bench::ngspice tail_$pole.sp]]
    set current [expr {-[bench::value $values tail_current]}]
    if {$current <= 0} {
        error "tail_$pole.sp: the tail network draws $current A"
    }
    set corner [bench::env SIGNOFF_CORNER]
    if {![dict exists $aperture $corner]} {
        error "no sampling instant for corner $corner"
    }
    set figures [bench::values [bench::python -m coeffshift.tail response --data tail_$pole.dat \
        --bits tail_bits.txt --aperture [dict get $aperture $corner] --vdd [bench::vdd]]]
    dict set figures current_a $current
    return $figures
}

# ------------------------------------------------------------------------------
# Settled levels over tail codes
# ------------------------------------------------------------------------------

# Operating points with clk_even held high and the odd decision at one,
# every tail code at each swept pole code. At code 0 no current flows, so the
# level there is the offset about which a decision of zero would mirror it.
proc tail::levels {} {
    variable swept_poles
    set vdd [bench::vdd]
    set loop "alter vdo dc=$vdd\n"
    foreach pole $swept_poles {
        foreach bit {0 1 2} {
            append loop "alter vp$bit dc=[expr {($pole >> $bit) & 1 ? $vdd : 0}]\n"
        }
        for {set code 0} {$code < 64} {incr code} {
            foreach bit {0 1 2 3 4 5} {
                append loop "alter vt$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
            }
            append loop "op\nlet level = v(te_p) - v(te_n)\n"
            append loop "echo \"level_${pole}_$code = \$&level\"\n"
        }
    }
    bench::write_params {}
    set values [bench::values [bench::ngspice [bench::stage_map tail_dc [dict create LOOP $loop]]]]
    set lines {}
    foreach pole $swept_poles {
        set offset [bench::value $values level_${pole}_0]
        for {set code 0} {$code < 64} {incr code} {
            set high [bench::value $values level_${pole}_$code]
            lappend lines "$pole $code $high [expr {2.0 * $offset - $high}]"
        }
    }
    bench::write_file tail_levels.txt "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc bench_tail {} {
    variable tail::tail_code
    variable tail::swept_poles
    set bits [tail::bits]
    bench::write_file tail_bits.txt "[join $bits {}]\n"
    tail::stimulus $bits

    set lsb {}
    set poles {}
    set error 0.0
    set leak 0.0
    set entry_min 1e9
    set entry_max -1e9
    set current 0.0
    for {set pole 0} {$pole < 8} {incr pole} {
        set figures [tail::response $pole $bits]
        set r [expr {([dict get $figures r_even] + [dict get $figures r_odd]) / 2.0}]
        set a [expr {([dict get $figures a_even_mv] + [dict get $figures a_odd_mv]) / 2.0}]
        lappend poles $r
        lappend lsb [expr {$a / $tail::tail_code / 1000.0}]
        bench::figure r_$pole [format %.4f $r]
        bench::figure lsb_${pole}_mv [format %.4f [expr {$a / $tail::tail_code}]]
        foreach half {even odd} {
            set error [expr {max($error, [dict get $figures error_${half}_mv])}]
            set leak [expr {max($leak, abs([dict get $figures h1_${half}_mv]))}]
            dict set pole_of $pole $half [dict get $figures r_$half]
        }
        set entry_min [expr {min($entry_min, [dict get $figures entry_min_ps])}]
        set entry_max [expr {max($entry_max, [dict get $figures entry_max_ps])}]
        set current [expr {$current + [dict get $figures current_a] / 8.0}]
    }
    bench::figure pole_low [format %.4f [expr {max([dict get $pole_of 0 even], [dict get $pole_of 0 odd])}]]
    bench::figure pole_high [format %.4f [expr {min([dict get $pole_of 7 even], [dict get $pole_of 7 odd])}]]
    bench::figure lsb_max_mv [format %.4f [expr {1000.0 * [tcl::mathfunc::max {*}$lsb]}]]
    bench::figure lsb_min_mv [format %.4f [expr {1000.0 * [tcl::mathfunc::min {*}$lsb]}]]
    bench::figure error_mv [format %.3f $error]
    bench::figure h1_leak_mv [format %.3f $leak]
    bench::figure entry_min_ps [format %.1f $entry_min]
    bench::figure entry_max_ps [format %.1f $entry_max]
    bench::figure energy_pj_per_bit [format %.4f [expr {1e12 * $current * [bench::vdd] / $tail::bit_rate}]]

    tail::levels
    set arguments {}
    foreach pole $swept_poles {
        lappend arguments --pole $pole:[lindex $poles $pole]
    }
    set values [bench::values [bench::python -m coeffshift.tail levels --levels tail_levels.txt {*}$arguments]]
    foreach name {top_mv step_max_mv step_min_mv zero_mv full_scale_mv} {
        bench::figure $name [format %.4f [bench::value $values $name]]
    }

    bench::python -m coeffshift.tail table --corner [bench::env SIGNOFF_CORNER] --vddq [bench::vddq] \
        --lsb {*}$lsb --r {*}$poles --out tail.json
}
