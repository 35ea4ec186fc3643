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

    # Tail weight: the data pair at the middle code, the error slicers about
    # the one level (VDDQ - 70 mV) or the zero level (VDDQ - 430 mV), 8 codes
    # either side. Tail code 3 at pole code 7 sets the tail node about 18 mV
    # either way.
    variable data_code 83
    variable level_codes [dict create one 23 zero 143]
    variable error_offset 8
    variable weight_tail_code 3
    variable weight_pole 7
    variable weight_steps 9
    variable weight_span 0.04
    variable comparators_even 5
    variable comparators 7
    # comparator inputs behind their cal muxes and latch output of each case
    variable duts [dict create \
        data {xeven.in_p xeven.ref_p xeven.thr_p qp_even} \
        one  {xerr.in_c  xerr.ref_c  xerr.thr_c  qc} \
        zero {xerr.in_c  xerr.ref_c  xerr.thr_c  qc}]
    # kick run: pad bits, one a clk_even cycle from the first rise
    variable kick_bits {1 1 0 1 0 0 1 1 0 0}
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
# Tail weight and kick at the comparators
# ------------------------------------------------------------------------------

# tail_weight.sp for the error slicers at one level, as NAME.sp.
proc tail::weight_deck {name level cells clocks pad loop} {
    variable data_code
    variable level_codes
    variable error_offset
    variable weight_pole
    set centre [dict get $level_codes $level]
    set deck [bench::stage_map tail_weight [dict create \
        CELLS $cells TAIL_CLOCKS $clocks PAD $pad LOOP $loop \
        POLE_CODE [join [bench::code_nodes $weight_pole 3]] \
        DATA_CODE [join [bench::code_nodes $data_code 8]] \
        CENTRE_CODE [join [bench::code_nodes $centre 8]] \
        LOW_CODE [join [bench::code_nodes [expr {$centre + $error_offset}] 8]] \
        HIGH_CODE [join [bench::code_nodes [expr {$centre - $error_offset}] 8]]]]
    file rename -force $deck $name.sp
    return $name.sp
}

# Control lines that set the tail network's code and held decisions.
proc tail::weight_setting {code decision} {
    set vdd [bench::vdd]
    set text ""
    foreach bit {0 1 2 3 4 5} {
        append text "alter vt$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    foreach source {vde vdo} {
        append text "alter $source dc=[expr {$decision ? $vdd : 0}]\n"
    }
    return $text
}

# Control lines of one bisection over the pad offset from the case's
# threshold, a fixed count of steps, each a transient whose decision at the
# second clk_even edge halves the interval. Every step prints its offset, the
# kicked input and the tail-node differential at the aperture, and the latch.
proc tail::bisection {case setting aperture} {
    variable duts
    variable weight_steps
    variable weight_span
    lassign [dict get $duts $case] input reference threshold output
    set text "set low_v = \"-$weight_span\"\nset high_v = \"$weight_span\"\nset step_v = \"0\"\n"
    append text "while \$step_v < $weight_steps\n"
    append text "  let offset = (\$low_v + \$high_v) / 2\n  set offset_v = \"\$&offset\"\n"
    append text "  let source = \$vddq_v + (\$thr_${case}_v - \$vddq_v + offset) / \$divider_v\n"
    append text "  set source_v = \"\$&source\"\n  alter vpad dc=\$source_v\n"
    append text "  tran 2p 2.4n 0 10p\n"
    append text "  meas tran crossing when v(clk_even)=\$half_v rise=2\n"
    append text "  let instant = crossing + $aperture\n  set instant_v = \"\$&instant\"\n"
    append text "  let kicked = v($input) - v($reference)\n  let tail = v(te_p) - v(te_n)\n"
    append text "  meas tran input_ap find kicked at=\$instant_v\n"
    append text "  meas tran tail_ap find tail at=\$instant_v\n"
    append text "  meas tran decision find v($output) at=2.35n\n"
    append text "  echo \"step $case $setting \$step_v \$offset_v \$&input_ap \$&tail_ap \$&decision\"\n"
    append text "  if decision > \$half_v\n    set high_v = \"\$offset_v\"\n  else\n"
    append text "    set low_v = \"\$offset_v\"\n  end\n"
    append text "  let next = \$step_v + 1\n  set step_v = \"\$&next\"\n  destroy all\nend\n"
    return $text
}

# Control lines ahead of the bisections: mid-rail, VDDQ, each case's
# threshold, and the pad's share of its source from a second operating point.
proc tail::weight_start {cases} {
    variable duts
    set text "op\nlet half = v(vdd) / 2\nset half_v = \"\$&half\"\n"
    append text "let top = v(vddq)\nset vddq_v = \"\$&top\"\n"
    foreach case $cases {
        set threshold [lindex [dict get $duts $case] 2]
        append text "let thr = v($threshold)\nset thr_${case}_v = \"\$&thr\"\n"
    }
    append text "let below = \$vddq_v - 0.1\nset below_v = \"\$&below\"\nalter vpad dc=\$below_v\nop\n"
    append text "let divider = (\$vddq_v - v(pad)) / 0.1\nset divider_v = \"\$&divider\"\n"
    append text "destroy all\n"
    return $text
}

# g_t of the data slicer and of the error slicer at the one and zero levels,
# each at tail settings about -18, 0 and +18 mV. The tail network's clocks are
# held: clocked, its branch switches put a few mV of their own on the tail
# node around each edge, which the aperture reading does not weigh as the
# comparator does.
proc tail::weight {aperture} {
    variable weight_tail_code
    variable weight_steps
    variable weight_span
    set settings [list minus $weight_tail_code 0 none 0 0 plus $weight_tail_code 1]
    set logs {}
    foreach {level cases} {one {data one} zero {zero}} {
        set loop [tail::weight_start $cases]
        foreach case $cases {
            foreach {setting code decision} $settings {
                append loop [tail::weight_setting $code $decision]
                append loop [tail::bisection $case $setting $aperture]
            }
        }
        append loop "rusage totiter traniter tranpoints\n"
        set deck [tail::weight_deck tail_weight_$level $level cells.spice "vss vss" \
            "vpad pad_src 0 {vddq}" $loop]
        bench::ngspice $deck
        lappend logs [file rootname $deck].log
    }
    set text ""
    foreach log $logs {
        append text [bench::read_file $log]
    }
    bench::write_file tail_weight_steps.txt $text
    return [bench::values [bench::python -m coeffshift.tail_weight flip --log tail_weight_steps.txt \
        --steps $weight_steps --span $weight_span --vdd [bench::vdd]]]
}

# The cells netlist without the tail pair's four devices in strongarm_core
# and the wire estimates of their drains in strongarm, for the pair's share
# of the comparators' energy.
proc tail::without_pair {} {
    set lines {}
    set inside ""
    set removed 0
    foreach line [split [bench::read_file cells.spice] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [string tolower $name]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside ""
        }
        if {$inside eq "strongarm_core" && [regexp -nocase {^x(ap|an|cp|cn)\s} $line]} {
            incr removed
            continue
        }
        if {$inside eq "strongarm" && [regexp -nocase {^cwire_x[pn]\s} $line]} {
            continue
        }
        lappend lines $line
    }
    # every copy of strongarm_core in the netlist loses its four
    if {$removed == 0 || $removed % 4} {
        error "strongarm_core copies hold $removed tail pair devices, four each expected"
    }
    bench::write_file cells_no_pair.spice [join $lines \n]
    return cells_no_pair.spice
}

# Comparators clocked on a tail network at rest, all five even decisions
# alike each cycle: the differential kick on te at the aperture, and the vdd
# energy of the run.
proc tail::kick {aperture cells name} {
    variable kick_bits
    set tstop [expr {[llength $kick_bits] + 0.4}]e-9
    set pad "vpad pad_src 0 pwl([join [bench::pwl_bits $kick_bits 1e-9 60e-12 {{vddq}} {{vddq-drv_swing}} 0]])"
    set loop "tran 2p $tstop 0 10p\n"
    append loop "meas tran vdd_charge integ i(vvdd) from=1.4e-9 to=$tstop\n"
    append loop "let energy = -[bench::vdd] * vdd_charge\necho \"vdd_energy = \$&energy\"\n"
    append loop "wrdata $name.dat v(clk_even) v(te_p) v(te_n)\nrusage totiter traniter tranpoints\n"
    set deck [tail::weight_deck $name one $cells "vss vss" $pad $loop]
    set values [bench::values [bench::ngspice $deck]]
    set energy [bench::value $values vdd_energy]
    if {$energy <= 0} {
        error "$deck: vdd delivers $energy J"
    }
    set figures [bench::values [bench::python -m coeffshift.tail_weight kick --data $name.dat \
        --aperture $aperture --vdd [bench::vdd]]]
    dict set figures vdd_energy $energy
    dict set figures cycles [expr {[llength $kick_bits] - 1}]
    return $figures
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

    # weight, kick and the pair's energy at the comparators
    set corner [bench::env SIGNOFF_CORNER]
    set instant [dict get $tail::aperture $corner]
    set weights [tail::weight $instant]
    foreach name {g_data g_one g_zero spread_pct fit_data_mv fit_one_mv fit_zero_mv} {
        bench::figure $name [format %.4f [bench::value $weights $name]]
    }
    set kicked [tail::kick $instant cells.spice tail_kick]
    foreach name {kick_max_mv kick_edge_max_mv} {
        bench::figure $name [format %.3f [bench::value $kicked $name]]
    }
    if {$corner eq "tt"} {
        set bare [tail::kick $instant [tail::without_pair] tail_kick_bare]
        set share [expr {([dict get $kicked vdd_energy] - [dict get $bare vdd_energy]) \
            / ([dict get $kicked cycles] * $tail::comparators_even)}]
        bench::figure pair_energy_pj_per_bit \
            [format %.4f [expr {1e12 * $share * $tail::comparators * 1e9 / $tail::bit_rate}]]
    }
}
