# ------------------------------------------------------------------------------
# strobe.tcl : strobe-path instants against dly_code
# ------------------------------------------------------------------------------

namespace eval strobe {
    variable ui 500e-12
    variable period 1e-9
    variable edge 60e-12
    # DQS_T rising edges with code 0 before the first measured one; by then
    # the path's delay has settled to 0.2 ps
    variable settle 14
    # rising edges a code, and the code change half a period after the
    # measured driver edge: the channel holds that edge back by 770 ps, so it
    # enters the delay line under the new code and leaves it before the next
    # change, with 400 ps to spare at ss_hot and code 63
    variable every 3
    variable after 0.5
    variable code_ramp 100e-12
    variable code_ohm 1
}

# Codes simulated: every stride-th code and the last one.
proc strobe::codes {stride} {
    set codes {}
    for {set code 0} {$code < 63} {incr code $stride} {
        lappend codes $code
    }
    lappend codes 63
    return $codes
}

# Time of DQS_T rising edge number n (0-based) at the driver, the middle of
# its ramp: one each period from t = 1 ns.
proc strobe::rise_time {n} {
    variable period
    return [expr {($n + 1) * $period}]
}

# One DRAM driver: PWL between vddq and vddq - drv_swing into drv_ohm, toggling
# from half a period. Both drivers start near mid-swing, DQS_T 5 % of the
# swing below DQS_C. A full-swing preamble would leave the channel's slow tail
# in the first cycles, and at ss_hot the first pulse then died in the line.
proc strobe::driver {name node sense tstop} {
    variable period
    variable edge
    set high "{vddq}"
    set low "{vddq-drv_swing}"
    if {$sense} {
        set start "{vddq-0.55*drv_swing}"
    } else {
        set start "{vddq-0.45*drv_swing}"
        lassign [list $low $high] high low
    }
    set half [expr {$period / 2.0}]
    set points [list 0 $start [expr {$half - $edge / 2.0}] $start [expr {$half + $edge / 2.0}] $low]
    for {set t [expr {2 * $half}]} {$t < $tstop} {set t [expr {$t + $period}]} {
        lappend points [expr {$t - $edge / 2.0}] $low [expr {$t + $edge / 2.0}] $high
        lappend points [expr {$t + $half - $edge / 2.0}] $high [expr {$t + $half + $edge / 2.0}] $low
    }
    set text "v${name} ${name}_src 0 pwl(\n"
    foreach {t v} $points {
        append text "+ [format %.6e $t] $v\n"
    }
    append text "+ )\nr${name}_drv ${name}_src $node {drv_ohm}\n"
    return $text
}

proc strobe::stimulus {codes tstop} {
    variable period
    variable settle
    variable every
    variable after
    variable code_ramp
    variable code_ohm

    set text [strobe::driver dqs_t dqs_t_near 1 $tstop][strobe::driver dqs_c dqs_c_near 0 $tstop]

    for {set bit 0} {$bit < 6} {incr bit} {
        set level 0
        set points [list 0 0]
        for {set index 1} {$index < [llength $codes]} {incr index} {
            set next [expr {([lindex $codes $index] >> $bit) & 1}]
            if {$next != $level} {
                set change [expr {[strobe::rise_time [expr {$settle + $every * $index}]] \
                                  + $after * $period}]
                lappend points [format %.6e $change] [expr {$level ? "{vdd}" : 0}]
                lappend points [format %.6e [expr {$change + $code_ramp}]] \
                    [expr {$next ? "{vdd}" : 0}]
                set level $next
            }
        }
        append text "vcode$bit code${bit}_src vss pwl([join $points])\n"
        append text "rcode$bit code${bit}_src c$bit $code_ohm\n"
    }
    return $text
}

# Runs in the current folder, beside header.spice, cells.spice, channel.spice
# and driver.spice, and writes strobe.json. Returns the figures as a dict.
proc strobe::instants {{stride 4}} {
    variable ui
    variable period
    variable settle
    variable every

    set codes [strobe::codes $stride]
    set last [expr {$settle + $every * ([llength $codes] - 1)}]
    # driver to clk_even is 3.4 ns at ss_hot and code 63
    set tstop [format %.4e [expr {[strobe::rise_time $last] + 4e-9}]]
    bench::write_file strobe_stim.spice [strobe::stimulus $codes $tstop]
    bench::ngspice [bench::stage_map strobe [dict create TSTOP $tstop]]

    set mid [expr {[bench::vddq] - [bench::param_of driver.spice drv_swing] / 2.0}]
    set values [bench::values [bench::python -m coeffshift.delay strobe --data strobe.dat \
        --simulated {*}$codes --vdd [bench::vdd] --driver-mid $mid \
        --first $settle --every $every --period $period --out strobe_edges.txt]]
    bench::python -m coeffshift.blockrun strobe --edges strobe_edges.txt --ui $ui \
        --out strobe.json
    return $values
}
