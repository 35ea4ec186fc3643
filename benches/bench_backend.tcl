# ------------------------------------------------------------------------------
# bench_backend.tcl : first capture setup and hold behind the slicers
# ------------------------------------------------------------------------------

namespace eval backend {
    variable ui 500e-12
    variable period 1e-9
    # clk_in rises mid-ramp at first + k * period
    variable first 1e-9
    variable clock_edge 60e-12
    variable clock_ohm 1000
    variable release 3e-9
    variable bits 80
    variable drain 5e-9
    # The PRBS runs at the large overdrive beyond each slicer's trip point,
    # where every decision is sure. Each setup then loses the extra clock to
    # output that the pair alone shows at the small one.
    variable overdrive 10e-3
    variable small 1e-3
    variable alternations 6
    variable pad_edge 60e-12
    # Pads move this long before their sample, about half way from the last.
    variable pad_lead 400e-12
    # +h1 and -h1 codes 26 apart (h1 of 13 LSB), error slicers 8 apart
    variable codes [dict create ep 70 en 96 op 70 on 96 eh 75 ec 83 el 91]
    # trip search: staircase about each +h1 and -h1 threshold, in volts
    # The drawn pair trips up to about 3 mV below its threshold, where the
    # schematic tripped above it, so the staircase spans both sides. Every
    # level follows a cycle at the bottom of the staircase, because a decision
    # of 1 leaves the threshold about 0.5 mV higher for the next one at ss_hot.
    variable trip_low -6e-3
    variable trip_high 6e-3
    variable trip_step 0.5e-3
    variable trip_lead 2
    # first capture of each stream: data node and clock pin
    variable streams {even odd low centre high}
    variable probes [dict create \
        even   {dec_even         xback.xdes_even.sclk} \
        odd    {dec_odd          xback.xdes_odd.sclk} \
        low    {xback.lat_low    xback.xdes_low.sclk} \
        centre {xback.lat_centre xback.xdes_centre.sclk} \
        high   {xback.lat_high   xback.xdes_high.sclk}]
}

proc backend::code_text {names} {
    variable codes
    set nodes {}
    foreach name $names {
        lappend nodes {*}[bench::code_nodes [dict get $codes $name] 8]
    }
    return [join $nodes]
}

proc backend::fields {control} {
    set loads ""
    for {set i 0} {$i < 8} {incr i} {
        append loads "cld$i rx_data$i vss 2f\n"
    }
    for {set i 0} {$i < 12} {incr i} {
        append loads "cle$i rx_err$i vss 2f\n"
    }
    return [dict create EVEN_CODES [backend::code_text {ep en}] \
                ODD_CODES [backend::code_text {op on}] \
                ERR_CODES [backend::code_text {el ec eh}] \
                OUTPUT_LOADS $loads CONTROL $control]
}

proc backend::clock_and_reset {} {
    variable first
    variable period
    variable clock_edge
    variable clock_ohm
    variable release
    set delay [expr {$first - $clock_edge / 2.0}]
    set high [expr {$period / 2.0 - $clock_edge}]
    set text "vclk clk_src 0 pulse(0 {vdd} $delay $clock_edge $clock_edge $high $period)\n"
    append text "rclk clk_src clk_in $clock_ohm\n"
    append text "vrst rst_src 0 pwl(0 0 [expr {$release - 30e-12}] 0 [expr {$release + 30e-12}] {vdd})\n"
    append text "rrst rst_src rst_n 1k\n"
    return $text
}

# A 0/1 pattern of the pattern generator from (time, level) pairs.
proc backend::pattern {name changes} {
    variable pad_edge
    set level [lindex $changes 1]
    set text "v$name $name 0 pwl(0 $level"
    foreach {t next} $changes {
        if {$next != $level} {
            append text " [format %.6e [expr {$t - $pad_edge / 2.0}]] $level"
            append text " [format %.6e [expr {$t + $pad_edge / 2.0}]] $next"
            set level $next
        }
    }
    return "$text)\n"
}

# Every sample sits the overdrive above or below the threshold of the slicer
# that decides it. Data bit n is sampled near first + n * ui by the slicer
# that the previous bit selects. The error pad takes low, centre and high in
# turn, on the even bit's side, so with low < centre < high the slicers
# below the target read 1 and those above it 0.
proc backend::stimulus {sent} {
    variable first
    variable ui
    variable pad_lead
    variable overdrive
    set patterns [dict create]
    foreach name {sel_even sign_even sel_odd sign_odd at_low at_centre at_high sign_err} {
        dict set patterns $name {}
    }
    set expected [dict create low {} centre {} high {}]
    set previous 0
    set n 0
    foreach bit $sent {
        set half [expr {$n % 2 ? "odd" : "even"}]
        set change [expr {$first + $n * $ui - $pad_lead}]
        dict lappend patterns sel_$half $change $previous
        dict lappend patterns sign_$half $change $bit
        if {$half eq "even"} {
            set target [expr {($n / 2) % 3}]
            foreach slicer {low centre high} index {0 1 2} {
                dict lappend patterns at_$slicer $change [expr {$index == $target}]
                dict lappend expected $slicer \
                    [expr {$index < $target ? 1 : $index > $target ? 0 : $bit}]
            }
            dict lappend patterns sign_err $change $bit
        }
        set previous $bit
        incr n
    }
    set text ".param od=$overdrive\n"
    dict for {name changes} $patterns {
        append text [backend::pattern $name $changes]
    }
    return [list $text $expected]
}

# One run of the even pair alone on select and step patterns; writes NAME.dat
# and returns the thresholds.
proc backend::pair_run {name select step cycles} {
    variable first
    variable period
    set stim [backend::pattern sel_even $select][backend::pattern step $step]
    append stim [backend::clock_and_reset]
    bench::write_file backend_trip_stim.spice $stim
    set tstop [expr {$first + $cycles * $period}]
    set control "save v(clk_even) v(qp_even) v(qn_even) v(step) v(sel_even) v(fep) v(fen)\n"
    append control "tran 5p [format %.4e $tstop] 0 10p\n"
    append control "let thr_p = v(fep)\[0\]\necho \"thr_p = \$&thr_p\"\n"
    append control "let thr_n = v(fen)\[0\]\necho \"thr_n = \$&thr_n\"\n"
    append control "wrdata $name.dat v(clk_even) v(qp_even) v(qn_even) v(step) v(sel_even)\n"
    set deck [bench::stage_map backend_trip [backend::fields $control]]
    file rename -force $deck backend_$name.sp
    return [bench::values [bench::ngspice backend_$name.sp]]
}

# Clock to output of the pair at the small and the large overdrive about
# each trip point, the two alternating so that every decision moves q.
proc backend::resolution {trips} {
    variable first
    variable period
    variable pad_lead
    variable overdrive
    variable small
    variable alternations
    set select {}
    set step {}
    set k 0
    foreach chosen {1 0} trip [list [dict get $trips trip_p] [dict get $trips trip_n]] {
        foreach size [list $small $overdrive] {
            for {set i -1} {$i < $alternations} {incr i} {
                set change [expr {$first + $k * $period - $pad_lead}]
                # the first cycle sits on the trip point and is not judged
                set sign [expr {$i < 0 ? 0 : $i % 2 ? 1 : -1}]
                lappend select $change $chosen
                lappend step $change [format %.6e [expr {$trip + $sign * $size}]]
                incr k
            }
        }
    }
    backend::pair_run resolution $select $step $k
    return [bench::values [bench::python -m coeffshift.capture resolution \
        --data resolution.dat --vdd [bench::vdd] --trip-p [dict get $trips trip_p] \
        --trip-n [dict get $trips trip_n] --small $small --large $overdrive]]
}

# Trip points of the even pair's +h1 and -h1 slicers as offsets from their
# thresholds, with the thresholds themselves.
proc backend::trips {} {
    variable first
    variable period
    variable pad_lead
    variable trip_low
    variable trip_high
    variable trip_step
    variable trip_lead
    set count [expr {int(round(($trip_high - $trip_low) / $trip_step)) + 1}]
    set select {}
    set step {}
    set k 0
    foreach chosen {1 0} {
        set levels [lrepeat $trip_lead $trip_low]
        for {set i 0} {$i < $count} {incr i} {
            lappend levels $trip_low [expr {$trip_low + $i * $trip_step}]
        }
        foreach level $levels {
            set change [expr {$first + $k * $period - $pad_lead}]
            lappend select $change $chosen
            lappend step $change [format %.6e $level]
            incr k
        }
    }
    set thresholds [backend::pair_run trip $select $step $k]
    set trips [bench::values [bench::python -m coeffshift.capture trip \
        --data trip.dat --vdd [bench::vdd]]]
    return [dict create thr_p [bench::value $thresholds thr_p] \
                thr_n [bench::value $thresholds thr_n] \
                trip_p [expr {[bench::value $trips trip_p_mv] * 1e-3}] \
                trip_n [expr {[bench::value $trips trip_n_mv] * 1e-3}]]
}

proc bench_backend {} {
    set trips [backend::trips]
    foreach name {trip_p trip_n} {
        bench::figure ${name}_mv [format %.3f [expr {[dict get $trips $name] * 1e3}]]
    }
    set resolution [backend::resolution $trips]
    foreach name {ctoq_small_ps ctoq_large_ps resolution_delay_ps} {
        bench::figure $name [bench::value $resolution $name]
    }
    set delay [expr {[bench::value $resolution resolution_delay_ps] * 1e-12}]

    # Error slicers take the offset interpolated at their own threshold.
    set sent [bench::logic_prbs7 $backend::bits]
    lassign [backend::stimulus $sent] stim expected
    dict with trips {
        append stim ".param trip_p=$trip_p trip_n=$trip_n\n"
        append stim ".func trip(x) {$trip_n + ($trip_p - $trip_n) * (x - $thr_n) / ($thr_p - $thr_n)}\n"
    }
    append stim [backend::clock_and_reset]
    bench::write_file backend_stim.spice $stim
    set text "[join $sent {}]\n"
    foreach slicer {low centre high} {
        append text "[join [dict get $expected $slicer] {}]\n"
    }
    bench::write_file expected.txt $text

    set signals {v(rx_clk)}
    for {set i 0} {$i < 8} {incr i} { lappend signals v(rx_data$i) }
    for {set i 0} {$i < 12} {incr i} { lappend signals v(rx_err$i) }
    foreach stream $backend::streams {
        lassign [dict get $backend::probes $stream] data clock
        lappend signals v($data) v($clock)
    }
    set tstop [expr {$backend::first + $backend::bits * $backend::ui + $backend::drain}]
    set thresholds {even_p fep even_n fen odd_p fop odd_n fon low fl centre fc high fh}
    set saved $signals
    foreach {name node} $thresholds {
        lappend saved v($node)
    }
    set control "save [join $saved]\n"
    append control "tran 5p [format %.4e $tstop] 0 10p\nrusage all\n"
    foreach {name node} $thresholds {
        append control "let thr_$name = v($node)\[0\]\necho \"thr_$name = \$&thr_$name\"\n"
    }
    append control "wrdata backend.dat [join $signals]\n"
    set log [bench::ngspice [bench::stage_map backend [backend::fields $control]]]

    # the pattern needs low < centre < high and -h1 below +h1
    set thr [bench::values $log]
    foreach {below above} {even_n even_p odd_n odd_p low centre centre high} {
        if {[bench::value $thr thr_$below] >= [bench::value $thr thr_$above]} {
            error "threshold $below is not below $above"
        }
    }
    foreach {name node} $thresholds {
        bench::figure thr_${name}_v [format %.5f [bench::value $thr thr_$name]]
    }

    set values [bench::values [bench::python -m coeffshift.capture backend \
        --data backend.dat --expected expected.txt --vdd [bench::vdd] \
        --reset $backend::release --streams {*}$backend::streams --resolution $delay]]
    foreach name {errors bits_compared word_lag even_odd_swapped setup_large_min_ps
                  setup_min_ps hold_min_ps} {
        bench::figure $name [bench::value $values $name]
    }
    foreach stream $backend::streams {
        foreach side {setup hold} {
            bench::figure ${side}_${stream}_ps [bench::value $values ${side}_${stream}_ps]
        }
    }
}
