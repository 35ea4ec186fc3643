# ------------------------------------------------------------------------------
# noise.tcl : slicer noise and strobe-path jitter at this corner
# ------------------------------------------------------------------------------

namespace eval noise {
    # slicers at the Vref code, frozen instants in the integration window
    variable code 83
    variable instants 3
    # the window run's clock: rising source edges at 0.3 and 1.3 ns, the
    # second one read
    variable window_clock "pulse(0 {vdd} 0.27n 60p 60p 440p 1n)"
    variable window_after 1.0e-9
    variable window_stop 2.0e-9
    # noise check: repeats of each level and slicer, and the noise seed
    variable repeats 16
    variable seed 1
    # Kick sinks: corrections after the first estimate, and the largest error
    # allowed on a frozen comparator input against the window run, mV.
    variable corrections 3
    variable input_tolerance_mv 1.0

    # strobe path at the middle code, the strobe at 160 mV differential
    # (peak to peak) with the 250 ps ramps it has after the channel
    variable dly_code 32
    variable strobe_params [dict create pad_below 0.25 pad_swing 0.08 ramp 250e-12 \
                                start 200e-12]
    variable strobe_stop 4.0e-9
    variable strobe_after 3.0e-9

    # Strobe path stages from the receiver input to clk_even, on the edges
    # that make a clk_even rising edge: name, kind, direction, output, inputs.
    # The receiver's first stage is linear and tracks the pads. Every later
    # stage switches, with its keepers' gates among its inputs.
    variable chain {
        front    linear    fall xrx.a1-xrx.b1 -
        rx_o2    switching rise xrx.o2        xrx.a1,xrx.b1
        rx_o3    switching fall xrx.o3        xrx.o2,xrx.p3
        rx_out   switching rise dly_in        xrx.o3
    }
}

# Delay line stages n0..n16 and the output buffer, then clk_gen.
proc noise::path_chain {} {
    variable chain
    set stages [string trim $chain]
    set input dly_in
    for {set k 0} {$k <= 16} {incr k} {
        set direction [expr {$k % 2 ? "rise" : "fall"}]
        append stages "\nn$k switching $direction xdl.n$k $input"
        set input xdl.n$k
    }
    append stages "
        dly_out  switching rise dly_out       xdl.n16
        cg_a     switching fall xcg.a         dly_out
        cg_e1    switching fall xcg.e1        xcg.a
        cg_e2    switching rise xcg.e2        xcg.e1,xcg.o2
        cg_e3    switching fall xcg.e3        xcg.e2,xcg.o3
        clk_even switching rise clk_even      xcg.e3"
    set rows {}
    foreach line [split $stages \n] {
        if {[string trim $line] ne ""} {
            lappend rows [string trim $line]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Slicer circuits and stimulus
# ------------------------------------------------------------------------------

# noise_slicer.sp with the even pair and the named others, as
# noise_slicer_NAME.spice.
proc noise::circuit {name others pad_dc} {
    variable code
    set nodes [join [bench::code_nodes $code 8]]
    set text ""
    if {"odd" in $others} {
        append text "* the drawn pair again as the odd pair\n"
        append text "xodd  pad vcal vss vdd clk_odd nbias $nodes $nodes\n"
        append text "+ to_p to_n qp_odd qn_odd vdd vddq vss slicer_pair\n"
        append text "cqpo qp_odd vss 10f\ncqno qn_odd vss 10f\n"
    }
    if {"err" in $others} {
        append text "* error slicers\n"
        append text "xerr  pad vcal vss vdd clk_even nbias $nodes $nodes $nodes\n"
        append text "+ te_p te_n ql qc qh vdd vddq vss err_slicers\n"
        append text "cql ql vss 10f\ncqc qc vss 10f\ncqh qh vss 10f\n"
    }
    set deck [bench::stage_map noise_slicer [dict create CODE $nodes OTHERS $text PAD_DC $pad_dc]]
    file rename -force $deck noise_slicer_$name.spice
}

proc noise::stimulus {clock} {
    bench::write_file noise_stim.spice "vclk clk_src 0 $clock\nvstep pad_src pad_dc dc 0\n"
}

proc noise::lines {path} {
    set rows {}
    foreach line [split [bench::read_file $path] \n] {
        if {[string trim $line] ne ""} {
            lappend rows $line
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Slicer noise
# ------------------------------------------------------------------------------

# Clocked run with the pad on the threshold: the integration window and the
# node voltages at the frozen instants (noise_points.txt). The pad level and
# the pad's share of its source come from the aperture run at this corner.
proc noise::window {} {
    variable window_clock
    variable window_after
    variable window_stop
    variable instants
    if {$aperture::pad eq ""} {
        error "no pad level from an aperture run at this corner"
    }
    set pad_dc [dict get $aperture::pad pad_dc_v]
    noise::circuit all {odd err} 0
    noise::stimulus $window_clock
    set values [bench::values [bench::ngspice [bench::stage_map noise_window \
        [dict create TSTOP [format %.4e $window_stop] PAD_DC $pad_dc]]]]
    if {abs([bench::value $values pad_error_mv]) > 1.0} {
        error "noise_window.sp: pad [bench::value $values pad_error_mv] mV off the threshold"
    }
    set window [bench::values [bench::python -m coeffshift.noise window --data noise_window.dat \
        --nodes dn dp outn outp tail in ref --vdd [bench::vdd] --after $window_after \
        --points $instants --out noise_points.txt]]
    return [dict create pad_dc_v $pad_dc pad_v [bench::value $values pad_v] \
                divider [dict get $aperture::pad divider] window_ps [bench::value $window window_ps]]
}

# Control lines that size the cal muxes' resistance with a probe current,
# for the kick sinks.
proc noise::probe {} {
    set text "op\nlet vin = v(xeven.in_p)\nset vin0 = \"\$&vin\"\n"
    append text "let vref = v(xeven.ref_p)\nset vref0 = \"\$&vref\"\n"
    append text "alter ikin dc=100u\nalter ikrf dc=100u\nop\n"
    append text "let rin = (\$vin0 - v(xeven.in_p)) / 100u\nset rin_v = \"\$&rin\"\n"
    append text "let rref = (\$vref0 - v(xeven.ref_p)) / 100u\nset rref_v = \"\$&rref\"\n"
    return $text
}

# Control lines of one frozen instant: forced nodes, kick sinks by Newton
# steps on the probed resistance, input check, gain and noise.
proc noise::instant {index line} {
    lassign $line time step dn dp outn outp tail in ref
    set text "\n* instant $index at [format %.2f [expr {$time * 1e12}]] ps\n"
    foreach {source value} [list vfdn $dn vfdp $dp vfon $outn vfop $outp vftl $tail] {
        append text "alter $source dc=$value\n"
    }
    if {$index == 1} {
        append text [noise::probe]
    }
    append text "let sink = (\$vin0 - $in) / \$rin_v\nset iin_v = \"\$&sink\"\n"
    append text "let sink = (\$vref0 - $ref) / \$rref_v\nset iref_v = \"\$&sink\"\n"
    append text "alter ikin dc=\$iin_v\nalter ikrf dc=\$iref_v\nop\n"
    for {set step 0} {$step < $noise::corrections} {incr step} {
        append text "let sink = \$iin_v + (v(xeven.in_p) - $in) / \$rin_v\nset iin_v = \"\$&sink\"\n"
        append text "let sink = \$iref_v + (v(xeven.ref_p) - $ref) / \$rref_v\nset iref_v = \"\$&sink\"\n"
        append text "alter ikin dc=\$iin_v\nalter ikrf dc=\$iref_v\nop\n"
    }
    append text "let error = (v(xeven.in_p) - $in) * 1e3\necho \"in_error_mv_$index = \$&error\"\n"
    append text "let error = (v(xeven.ref_p) - $ref) * 1e3\necho \"ref_error_mv_$index = \$&error\"\n"
    append text "ac lin 1 1k 1k\n"
    append text "let gain = mag(v(meas)) / mag(v(xeven.in_p) - v(xeven.ref_p))\n"
    append text "echo \"gain_$index = \$&gain\"\n"
    append text "noise v(meas) vpad_dc dec 20 1e6 1e12\nsetplot previous\n"
    append text "wrdata noise_frozen_$index.dat onoise_spectrum\n"
    return $text
}

# Input-referred noise of the +h1 slicer from the frozen instants. `gain` is
# the aperture bench's comparator gain, which refers the comparator's input
# to the slicer's.
proc noise::frozen {pad_dc gain} {
    variable input_tolerance_mv
    noise::circuit even {} $pad_dc
    noise::stimulus "dc {vdd}"
    bench::nodeset_from_log noise_window.log noise_nodeset.spice \
        {vdd vddq vtt vss pad_dc pad_src clk_src xodd.* xerr.* qp_odd qn_odd ql qc qh}
    set points [noise::lines noise_points.txt]
    set text ""
    set index 0
    foreach line $points {
        append text [noise::instant [incr index] $line]
    }
    set values [bench::values [bench::ngspice [bench::stage_map noise_frozen \
        [dict create POINTS $text]]]]
    set spectra {}
    set gains {}
    for {set k 1} {$k <= $index} {incr k} {
        foreach side {in ref} {
            set error [bench::value $values ${side}_error_mv_$k]
            if {abs($error) > $input_tolerance_mv} {
                error "noise_frozen.sp: instant $k $side input $error mV off the window run"
            }
        }
        lappend gains [bench::value $values gain_$k]
        lappend spectra noise_frozen_$k.dat
    }
    return [bench::values [bench::python -m coeffshift.noise slicer --points noise_points.txt \
        --spectra {*}$spectra --gains {*}$gains --comparator-gain $gain]]
}

# ------------------------------------------------------------------------------
# Noise check
# ------------------------------------------------------------------------------

# One check run of the even and odd pairs from a plan. Returns the stop time.
proc noise::check_run {name plan_args divider} {
    set output [bench::python -m coeffshift.noise plan {*}$plan_args --divider $divider \
        --stim noise_stim.spice --out ${name}_plan.txt]
    set stop [bench::value [bench::values $output] stop_s]
    set deck [bench::stage_map noise_check [dict create TSTOP [format %.4e $stop] \
        DATA $name.dat]]
    file rename -force $deck $name.sp
    bench::ngspice $name.sp
}

# A ramp finds each slicer's flip, then seeded noise of sigma_mv at the pad
# spreads the decisions at levels about it.
proc noise::check {pad_dc reference divider sigma_mv} {
    variable repeats
    variable seed
    noise::circuit pairs {odd} $pad_dc
    set common [list --vdd [bench::vdd] --reference $reference]

    noise::check_run noise_ramp {--kind ramp} $divider
    set flips [bench::values [bench::python -m coeffshift.noise flips --data noise_ramp.dat \
        --plan noise_ramp_plan.txt {*}$common]]

    noise::check_run noise_check [list --kind noise --flips [bench::value $flips flip_even_mv] \
        [bench::value $flips flip_odd_mv] --sigma-mv $sigma_mv --repeats $repeats \
        --seed $seed] $divider
    set figures [dict create]
    dict for {name value} $flips {
        dict set figures slicer_noise_check_$name $value
    }
    return [dict merge $figures [bench::values [bench::python -m coeffshift.noise check \
        --data noise_check.dat --plan noise_check_plan.txt {*}$common]]]
}

# Slicer noise, with its check when check is set. `gain` is the +h1
# slicer's comparator gain from the aperture runs.
proc noise::slicer {gain {check 0}} {
    set window [noise::window]
    set figures [noise::frozen [dict get $window pad_dc_v] $gain]
    dict set figures slicer_noise_window_ps [dict get $window window_ps]
    if {$check} {
        set sigma [bench::value $figures slicer_noise_mv]
        set figures [dict merge $figures [noise::check [dict get $window pad_dc_v] \
            [dict get $window pad_v] [dict get $window divider] $sigma]]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Clock jitter
# ------------------------------------------------------------------------------

proc noise::node_id {node} {
    return [string map {. _} $node]
}

# Forcing branches of every stage node, idle, and a current sense on every
# switching stage's output.
proc noise::force_branches {rows} {
    set forced {}
    set sensed {}
    foreach row $rows {
        lassign $row name kind direction output inputs
        if {$kind ne "switching"} {
            continue
        }
        lappend sensed $output
        foreach node [concat $output [split $inputs ,]] {
            if {$node ni $forced} {
                lappend forced $node
            }
        }
    }
    set text "* forcing branches, idle\n"
    foreach node $forced {
        set id [noise::node_id $node]
        append text "vf_$id fx_$id 0 dc 0\nrf_$id $node fx_$id 1e12 noisy=0\n"
    }
    append text "* output current senses\n"
    foreach node $sensed {
        set id [noise::node_id $node]
        append text "hm_$id m_$id 0 vf_$id 1k\n"
    }
    bench::write_file jitter_force.spice $text
}

# Control lines of one stage from its line of jitter_points.txt.
proc noise::stage {line outputs} {
    set name [lindex $line 0]
    set kind [lindex $line 1]
    set text "\n* stage $name\n"
    if {$kind eq "linear"} {
        lassign [split [dict get $outputs $name] -] plus minus
        append text "noise v($plus,$minus) vdqst dec 20 1e6 1e12\nsetplot previous\n"
        append text "wrdata jitter_$name.dat onoise_spectrum\n"
        return $text
    }
    set ids {}
    foreach item [lrange $line 5 end] {
        lassign [split $item =] node value
        set id [noise::node_id $node]
        lappend ids $id
        append text "alter vf_$id dc=$value\nalter rf_$id = 1e-3\n"
    }
    set id [noise::node_id [dict get $outputs $name]]
    append text "op\nlet current = i(vf_$id)\necho \"current_$name = \$&current\"\n"
    append text "noise v(m_$id) vdqst dec 20 1e6 1e12\nsetplot previous\n"
    append text "wrdata jitter_$name.dat onoise_spectrum\n"
    foreach id $ids {
        append text "alter rf_$id = 1e12\n"
    }
    return $text
}

# rms random jitter of the clk_even rising edge from the strobe path's
# device noise at the middle code.
proc noise::jitter {} {
    variable dly_code
    variable strobe_params
    variable strobe_stop
    variable strobe_after

    set rows [noise::path_chain]
    bench::write_file jitter_chain.txt "[join $rows \n]\n"
    set nodes {}
    set outputs [dict create]
    foreach row $rows {
        lassign $row name kind direction output inputs
        dict set outputs $name $output
        foreach node [concat [split $output -] [split $inputs ,]] {
            if {$node ni [list "" -] && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set signals {}
    foreach node $nodes {
        lappend signals v($node)
    }
    bench::write_params $strobe_params
    set code [join [bench::code_nodes $dly_code 6]]
    bench::ngspice [bench::stage_map jitter_edge [dict create CODE $code \
        TSTOP [format %.4e $strobe_stop] SIGNALS [join $signals]]]
    set edges [bench::values [bench::python -m coeffshift.noise edges --data jitter_edge.dat \
        --nodes {*}$nodes --chain jitter_chain.txt --after $strobe_after \
        --out jitter_points.txt]]

    noise::force_branches $rows
    set text ""
    foreach line [noise::lines jitter_points.txt] {
        append text [noise::stage $line $outputs]
    }
    bench::ngspice [bench::stage_map jitter_frozen [dict create CODE $code STAGES $text]]
    set figures [bench::values [bench::python -m coeffshift.noise jitter \
        --points jitter_points.txt --log jitter_frozen.log --prefix jitter_]]
    return [dict merge $figures [dict create clock_jitter_path_delay_ps \
        [bench::value $edges path_delay_ps] clock_jitter_dly_code $dly_code]]
}
