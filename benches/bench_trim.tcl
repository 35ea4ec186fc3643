# ------------------------------------------------------------------------------
# bench_trim.tcl : slicer pair offsets and residual after trim
# ------------------------------------------------------------------------------

namespace eval trim {
    variable vref_code   83
    variable trim_limit  15
    variable raw_window  0.096
    variable raw_steps   11
    variable res_window  0.012
    variable res_steps   8
    variable stop        2.45n
    variable decide_at   2.4n
}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

# Code sources at the Vref code, one per bit, named PREFIXb0 to PREFIXb7
proc trim::code_sources {prefixes} {
    variable vref_code
    set text ""
    set nodes [bench::code_nodes $vref_code 8]
    foreach prefix $prefixes {
        for {set bit 0} {$bit < 8} {incr bit} {
            set level [expr {[lindex $nodes $bit] eq "vdd" ? "{vdd}" : 0}]
            append text "v${prefix}b$bit ${prefix}b$bit 0 $level\n"
        }
    }
    return $text
}

# One decision of both slicers at cal, pad_v, code_p and code_n. It leaves
# dec_p and dec_n in the const plot and logs the record that offset.py reads.
proc trim::decide {} {
    variable stop
    variable decide_at
    set text ""
    append text "  let level = vsup * cal\n"
    append text "  alter vcal_en dc = \$&level\n"
    append text "  let level = vsup - level\n"
    append text "  alter vcal_en_b dc = \$&level\n"
    append text "  let level = rail_v - (rail_v - pad_v) / gain\n"
    append text "  alter vpad dc = \$&level\n"
    foreach side {p n} {
        for {set bit 0} {$bit < 8} {incr bit} {
            set low [expr {1 << $bit}]
            set high [expr {2 << $bit}]
            append text "  let level = vsup * (floor(code_$side / $low) - 2 * floor(code_$side / $high))\n"
            append text "  alter v${side}b$bit dc = \$&level\n"
        }
    }
    append text "  tran 20p $stop\n"
    append text "  meas tran q_p_read find v(qp) at=$decide_at\n"
    append text "  meas tran q_n_read find v(qn) at=$decide_at\n"
    append text "  let const.pad_dc = v(pad)\[0\]\n"
    append text "  let const.q_p = q_p_read\n"
    append text "  let const.q_n = q_n_read\n"
    append text "  setplot const\n"
    append text "  destroy all\n"
    append text "  let pad_mv = (pad_dc - ref_v) * 1000\n"
    append text "  echo \"decision \$&cal \$&code_p \$&code_n \$&pad_mv \$&q_p \$&q_n\"\n"
    foreach side {p n} {
        append text "  let dec_$side = 0\n"
        append text "  if q_$side > half\n"
        append text "    let dec_$side = 1\n"
        append text "  end\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# Bias point of this sample, as a .nodeset for the search. Without it every
# operating point of the search falls back to gmin stepping, which doubles
# the bench's time.
proc trim::nodeset {fields} {
    dict set fields NODESET ""
    set text [bench::read_file [bench::stage_map trim $fields]]
    set circuit [string range $text 0 [expr {[string first "\n.control" $text] - 1}]]
    set nodes {nbias vcal xpair.thr_p xpair.thr_n}
    append circuit "\n.control\nop\n"
    set names {}
    foreach node $nodes {
        set name [string map {. _} $node]_v
        append circuit "let $name = v($node)\n"
        lappend names $name
    }
    append circuit "print [join $names]\n"
    append circuit ".endc\n\n.end\n"
    bench::write_file trim_bias.sp $circuit

    set values [bench::values [bench::ngspice trim_bias.sp]]
    set line ".nodeset"
    foreach node $nodes name $names {
        append line " v($node)=[bench::value $values $name]"
    }
    return $line
}

proc bench_trim {} {
    set fields [dict create \
        VCAL_CODE    [trim::code_sources vc] \
        CODE_SOURCES [trim::code_sources {p n}] \
        VREF         $trim::vref_code \
        LIMIT        $trim::trim_limit \
        RAW_WINDOW   $trim::raw_window \
        RAW_STEPS    $trim::raw_steps \
        RES_WINDOW   $trim::res_window \
        RES_STEPS    $trim::res_steps \
        DECIDE       [trim::decide]]
    dict set fields NODESET [trim::nodeset $fields]
    set log [bench::ngspice [bench::stage_map trim $fields]]

    set values [bench::values $log]
    set vddq [bench::value $values vddq_v]
    if {abs($vddq - [bench::vddq]) > 1e-3} {
        error "trim.sp ran at vddq = $vddq, the corner sets [bench::vddq]"
    }

    puts [bench::python -m coeffshift.offset trim.log \
              --vref $trim::vref_code --limit $trim::trim_limit]
    flush stdout
}
