# ------------------------------------------------------------------------------
# bench_delay.tcl : strobe delay range and steps over dly_code
# ------------------------------------------------------------------------------

namespace eval delay {
    # strobe at the pads after the channel
    variable pad_params [dict create pad_below 0.25 pad_swing 0.105 ramp 250e-12 start 200e-12]
    variable period 1e-9
    # code k is measured on DQS_T rising edge first + every * k (0-based)
    variable first 2
    variable every 3
    variable lead 0.5
    variable code_ramp 100e-12
    # Code bits are driven stiffly, as the lane ties them. Through 1 kohm the
    # switch gates bounce and single steps move by up to 2 ps.
    variable code_ohm 1
}

# Code sources for the sweep. Code k is set half a period before the DQS_T
# edge that measures it and held for three periods, so that edge crosses the
# whole line under one code, with 350 ps to spare at ss_hot and code 63.
proc delay::code_sources {codes} {
    variable period
    variable first
    variable every
    variable code_ramp
    variable code_ohm
    variable lead
    set start [dict get $delay::pad_params start]
    set ramp [dict get $delay::pad_params ramp]
    set text ""
    for {set bit 0} {$bit < 6} {incr bit} {
        set level 0
        set points [list 0 0]
        for {set code 1} {$code < $codes} {incr code} {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                set edge [expr {$start + $ramp / 2.0 \
                                + ($first + $every * $code - $lead) * $period}]
                lappend points [format %.6e $edge] [expr {$level ? "{vdd}" : 0}]
                lappend points [format %.6e [expr {$edge + $code_ramp}]] [expr {$next ? "{vdd}" : 0}]
                set level $next
            }
        }
        append text "vcode$bit code${bit}_src vss pwl([join $points])\n"
        append text "rcode$bit code${bit}_src c$bit $code_ohm\n"
    }
    return $text
}

proc bench_delay {} {
    set codes 64
    set vdd [bench::vdd]
    set start [dict get $delay::pad_params start]

    # sweep to 3 ns past the last measured edge, which covers code 63 at ss_hot
    set last [expr {$delay::first + $delay::every * ($codes - 1)}]
    set tsweep [format %.4e [expr {$start + $last * $delay::period + 3e-9}]]
    bench::write_file codes.spice [delay::code_sources $codes]
    bench::write_params $delay::pad_params
    bench::ngspice [bench::stage_map delay [dict create TSWEEP $tsweep THOLD 8.3e-9 \
        THOLD63 16.3e-9 VDD $vdd]]

    set sweep [bench::values [bench::python -m coeffshift.delay sweep --data sweep.dat \
        --codes $codes --vdd $vdd --first $delay::first --every $delay::every]]
    foreach name {range_ps step_max_ps step_min_ps step_max_code step_min_code
                  delay_code0_ps delay_code63_ps extra_edges} {
        bench::figure $name [bench::value $sweep $name]
    }

    # duty, skew and edges: the worse of codes 0 and 63; power at both codes
    # Judged from 4.5 ns, once the first strobe period has left the line at
    # code 63 at ss_hot.
    set worst [dict create]
    foreach code {0 63} {
        set clocks [bench::values [bench::python -m coeffshift.delay clocks \
            --data clocks_$code.dat --vdd $vdd --settle 4.5e-9 --prefix code${code}_]]
        foreach name {rx_duty_error_ps clk_duty_error_ps skew_ps edge_max_ps} {
            set value [bench::value $clocks code${code}_$name]
            if {![dict exists $worst $name] || abs($value) > abs([dict get $worst $name])} {
                dict set worst $name $value
            }
        }
        foreach block {dqs_rx dqs_delay clk_gen} {
            bench::figure power_${block}_code${code}_mw \
                [bench::value $clocks code${code}_power_${block}_mw]
        }
        bench::figure power_code${code}_mw [bench::value $clocks code${code}_power_mw]
    }
    dict for {name value} $worst {
        bench::figure $name $value
    }

    # start from a parked strobe at code 63: first ten edges against the later
    # ones, each edge found near the delay that the sweep measured at code 63
    set anchor [expr {[bench::value $sweep delay_code63_ps] * 1e-12}]
    set start [bench::values [bench::python -m coeffshift.delay start --data clocks_63.dat \
        --vdd $vdd --anchor $anchor --count 10 --prefix start_]]
    foreach name {drift_ps lost_edges settled_rise_ps settled_fall_ps} {
        bench::figure start_$name [bench::value $start start_$name]
    }
}
