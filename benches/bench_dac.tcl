# ------------------------------------------------------------------------------
# bench_dac.tcl : threshold DAC levels and h1 range
# ------------------------------------------------------------------------------

namespace eval dac {
    variable codes 256
    variable vref_code 83
    variable h1_codes 64
    # trip points: codes, ramp span and slope, clock edges of dac_trip.sp
    variable trip_codes {20 83 146}
    variable trip_span 0.010
    variable trip_rate 0.5e6
    variable trip_lead 6e-9
    variable clock_first 1.015e-9
    variable clock_period 1e-9
    # code step of dac_step.sp, about the span of the error codes in training
    variable step_codes {20 150}
    variable step_lead 20e-9
    variable step_hold 2.5e-6
    variable step_edge 100e-12
    # idle DAC and VCAL moves are read from this long after each step
    variable cross_delay 100e-9
}

# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

# Runs dac.sp and returns the threshold below VDDQ of every code in mV.
# Runs the code step too, keeps its figures in dac::settle and writes
# dac.json in the run folder for the budget model.
proc dac::table {} {
    lassign [dac::levels] vddq below
    variable settle [dac::settling $below]
    dac::write_json $vddq $below $settle
    return $below
}

# Runs dac.sp alone. Returns VDDQ as the run saw it and the threshold below
# VDDQ of every code in mV.
proc dac::levels {} {
    variable codes
    set values [bench::values [bench::ngspice [bench::stage dac]]]

    set vddq [bench::value $values vddq_v]
    if {abs($vddq - [bench::vddq]) > 1e-3} {
        error "dac.sp ran at vddq = $vddq, the corner sets [bench::vddq]"
    }
    set below {}
    for {set code 0} {$code < $codes} {incr code} {
        set level [bench::value $values below_mv_$code]
        if {$level < -1.0 || $level > 1000.0 * $vddq} {
            error "dac.sp: no operating point at code $code ($level mV)"
        }
        lappend below $level
    }
    return [list $vddq $below]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# One thr_dac of a slicer pair stepped from the low to the high step code
# and back by its code bus, each bit driven through 1 kohm with real edges.
# Returns the dict of settle figures that measure.py prints, in seconds, the
# moves of the idle DAC and VCAL in LSB and the vddq current at either code.
proc dac::settling {below} {
    variable codes
    variable step_codes
    variable step_lead
    variable step_hold
    variable step_edge

    lassign $step_codes low high
    set up $step_lead
    set down [expr {$step_lead + $step_hold}]
    set tstop [expr {$down + $step_hold}]
    set vdd [bench::vdd]
    set stim ""
    for {set bit 0} {$bit < 8} {incr bit} {
        set before [expr {($low >> $bit) & 1 ? $vdd : 0}]
        set after [expr {($high >> $bit) & 1 ? $vdd : 0}]
        append stim "vs$bit c$bit vss pwl(0 $before $up $before [expr {$up + $step_edge}] $after"
        append stim " $down $after [expr {$down + $step_edge}] $before)\n"
        append stim "rs$bit c$bit s$bit 1k\n"
    }
    bench::write_file step_stim.spice $stim

    # vddq current settled at each code, over the last tenth of each hold
    set measures ""
    foreach {name end} [list high $down low $tstop] {
        set from [expr {$end - $step_hold / 10.0}]
        append measures "meas tran vddq_current_$name avg i(vvddq) from=$from to=$end\n"
    }
    set deck [bench::stage_map dac_step [dict create STEP 1n TSTOP $tstop MEASURES $measures]]
    set values [bench::values [bench::ngspice $deck]]
    set supply [dict create]
    foreach name {high low} {
        set current [expr {-1e6 * [bench::value $values vddq_current_$name]}]
        if {$current <= 0.0 || $current > 10000.0} {
            error "dac_step.sp: vddq current at the $name code is $current uA"
        }
        dict set supply $name $current
    }

    set last [expr {$codes - 1}]
    set lsb [expr {([lindex $below $last] - [lindex $below 0]) / double($last) / 1000.0}]
    set output [bench::python -m coeffshift.measure settle --data dac_step.dat \
                    --up $up --down $down --low [expr {[lindex $below $low] / 1000.0}] \
                    --high [expr {[lindex $below $high] / 1000.0}] --lsb $lsb]
    set values [bench::values $output]
    set settle [dict create]
    foreach name {settle_tau_s settle_up_tail_tau_s settle_up_tail_fraction
                  settle_down_tail_tau_s settle_down_tail_fraction settle_half_lsb_s} {
        dict set settle $name [bench::value $values $name]
    }

    # idle -h1 DAC and VCAL on the same nbias
    variable cross_delay
    set output [bench::python -m coeffshift.measure cross --data dac_cross.dat \
                    --names idle,vcal --steps $up,$down --stop $tstop \
                    --delay $cross_delay --lsb $lsb]
    set values [bench::values $output]
    foreach name {cross_lsb cross_idle_lsb cross_idle_peak_lsb cross_vcal_lsb
                  cross_vcal_peak_lsb} {
        dict set settle $name [bench::value $values $name]
    }
    dict set settle vddq_low_ua [dict get $supply low]
    dict set settle vddq_high_ua [dict get $supply high]
    return $settle
}

proc dac::write_json {vddq below settle} {
    set volts {}
    foreach level $below {
        lappend volts [format %.7g [expr {$level / 1000.0}]]
    }
    set indices {}
    for {set code 0} {$code < [llength $below]} {incr code} {
        lappend indices $code
    }
    set text "\{\n"
    append text "  \"vddq\": $vddq,\n"
    append text "  \"codes\": \[[join $indices {, }]\],\n"
    append text "  \"threshold_below_vddq_v\": \[[join $volts {, }]\],\n"
    foreach name {settle_tau_s settle_up_tail_tau_s settle_up_tail_fraction
                  settle_down_tail_tau_s settle_down_tail_fraction} {
        append text "  \"$name\": [dict get $settle $name],\n"
    }
    append text "  \"settle_half_lsb_s\": [dict get $settle settle_half_lsb_s]\n"
    append text "\}\n"
    bench::write_file dac.json $text
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# LSB and DNL over the whole code range, h1 offsets on both sides of Vref.
# A threshold is VDDQ - below, so thr(a) - thr(b) = below(b) - below(a).
proc dac::figures {below} {
    variable codes
    variable vref_code
    variable h1_codes

    set last [expr {$codes - 1}]
    set lsb [expr {([lindex $below $last] - [lindex $below 0]) / double($last)}]
    set dnl 0.0
    for {set code 0} {$code < $last} {incr code} {
        set step [expr {[lindex $below [expr {$code + 1}]] - [lindex $below $code]}]
        set dnl [expr {max($dnl, abs($step / $lsb - 1.0))}]
    }

    set centre [lindex $below $vref_code]
    set plus {}
    set minus {}
    for {set k 0} {$k < $h1_codes} {incr k} {
        lappend plus [expr {$centre - [lindex $below [expr {$vref_code - $k}]]}]
        lappend minus [expr {[lindex $below [expr {$vref_code + $k}]] - $centre}]
    }
    set steps {}
    foreach side [list $plus $minus] {
        for {set k 1} {$k < $h1_codes} {incr k} {
            lappend steps [expr {[lindex $side $k] - [lindex $side [expr {$k - 1}]]}]
        }
    }
    set top [expr {$h1_codes - 1}]

    return [dict create \
        lsb_mv          [format %.4f $lsb] \
        h1_max_mv       [format %.3f [expr {min([lindex $plus $top], [lindex $minus $top])}]] \
        h1_min_mv       [format %.3f [expr {max([lindex $plus 0], [lindex $minus 0])}]] \
        h1_step_max_mv  [format %.4f [tcl::mathfunc::max {*}$steps]] \
        h1_step_min_mv  [format %.4f [tcl::mathfunc::min {*}$steps]] \
        dac_dnl_max_lsb [format %.4f $dnl]]
}

# ------------------------------------------------------------------------------
# Slicer trip points
# ------------------------------------------------------------------------------

# One slicer_pair a code, both slicers at that code, each pad ramped through
# 40 ohm from span below the DAC level to span above it. A trip point is the
# midpoint between the last sample read as 0 and the first read as 1.
# Returns the largest distance in mV from a trip point to its DAC level.
proc dac::trip_error {below} {
    variable trip_codes
    variable trip_span
    variable trip_rate
    variable trip_lead
    variable clock_first
    variable clock_period

    set ramp [expr {2.0 * $trip_span / $trip_rate}]
    set stim ""
    set measures ""
    foreach code $trip_codes {
        set level [format %.7f [expr {[lindex $below $code] / 1000.0}]]
        append stim "vpad$code pad${code}_src vss pwl(0 {vddq-$level-$trip_span}"
        append stim " $trip_lead {vddq-$level-$trip_span}"
        append stim " [expr {$trip_lead + $ramp}] {vddq-$level+$trip_span})\n"
        append stim "rpad$code pad${code}_src pad$code 40\n"
        set bits [bench::code_nodes $code 8]
        append stim "xpair$code pad$code vcal vss vdd clk nbias $bits $bits"
        append stim " te_p te_n qp$code qn$code vdd vddq vss slicer_pair\n"
        foreach side {p n} {
            append measures "meas tran flip_${side}_$code when v(q$side$code)=0.9 rise=1 td=$trip_lead\n"
        }
    }
    bench::write_file trip_stim.spice $stim
    set tstop [expr {$trip_lead + $ramp + 2 * $clock_period}]
    set deck [bench::stage_map dac_trip [dict create TSTOP $tstop MEASURES $measures]]
    set values [bench::values [bench::ngspice $deck]]

    set worst 0.0
    foreach code $trip_codes {
        foreach side {p n} {
            set flip [bench::value $values flip_${side}_$code]
            set edge [expr {$clock_first + $clock_period * floor(($flip - $clock_first) / $clock_period)}]
            if {$edge < $trip_lead + $clock_period || $edge > $trip_lead + $ramp} {
                error "slicer $side at code $code flipped outside the ramp (edge at $edge s)"
            }
            set trip [expr {-$trip_span + $trip_rate * ($edge - $trip_lead - $clock_period / 2.0)}]
            set worst [expr {max($worst, abs(1000.0 * $trip))}]
        }
    }
    return [format %.3f $worst]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc bench_dac {} {
    set below [dac::table]
    set settle $dac::settle
    dict for {name value} [dac::figures $below] {
        bench::figure $name $value
    }
    bench::figure settle_tau_ns [format %.2f [expr {1e9 * [dict get $settle settle_tau_s]}]]
    foreach side {up down} {
        bench::figure settle_${side}_tail_tau_ns \
            [format %.2f [expr {1e9 * [dict get $settle settle_${side}_tail_tau_s]}]]
        bench::figure settle_${side}_tail_fraction \
            [format %.4f [dict get $settle settle_${side}_tail_fraction]]
    }
    bench::figure settle_half_lsb_ns \
        [format %.2f [expr {1e9 * [dict get $settle settle_half_lsb_s]}]]
    foreach name {cross_lsb cross_idle_lsb cross_idle_peak_lsb cross_vcal_lsb
                  cross_vcal_peak_lsb} {
        bench::figure step_$name [format %.3f [dict get $settle $name]]
    }
    foreach name {vddq_low_ua vddq_high_ua} {
        bench::figure step_$name [format %.2f [dict get $settle $name]]
    }
}
