# ------------------------------------------------------------------------------
# bench_pattern.tcl : lane energy with DQ held at all ones and all zeros
# ------------------------------------------------------------------------------

source [file join $bench::root benches lane.tcl]

namespace eval pattern {
    variable bits 62
    variable reset_release 8e-9
    # energy over whole strobe periods after the reset and the deserialisers' fill
    variable first_bit 24
    variable last_bit 62
    # The codes sit near those trained at tt. They set only the DAC currents,
    # which the two runs share, so training is left out of this bench.
    variable codes {ep 71 en 95 op 71 on 95 el 27 ec 19 eh 11 vc 83 dly 45}
}

# Supply waveforms of one transient, to pattern_LEVEL_vdd.dat and _vddq.dat,
# and the pad's mean over the energy window.
proc pattern::write {level} {
    variable first_bit
    variable last_bit
    set from [format %.6e [expr {$first_bit * $lane::ui}]]
    set to [format %.6e [expr {$last_bit * $lane::ui}]]
    set text "meas tran dq_mean_$level avg v(dq) from=$from to=$to\n"
    append text "let vdd_current = -i(vvdd)\nlet vddq_current = -i(vvddq)\n"
    append text "wrdata pattern_${level}_vdd.dat v(vdd) vdd_current\n"
    append text "wrdata pattern_${level}_vddq.dat v(vddq) vddq_current\n"
    return $text
}

# Both levels in one ngspice session, all ones first. The second transient
# starts from its own operating point after the DQ source is altered, so it
# matches a run of its own and spares a second expansion of the kit's devices.
proc pattern::simulate {} {
    variable bits
    variable reset_release
    variable codes

    set stim [lane::driver dq dq_near [lrepeat $bits 1]]
    append stim [lane::strobe $bits]
    append stim "vrst rst_src 0 pwl(0 0 [expr {$reset_release - 30e-12}] 0\
        [expr {$reset_release + 30e-12}] {vdd})\n"
    append stim "rrst rst_src rst_n 1k\n"
    bench::write_file stim.spice $stim
    bench::write_file lane_inst.spice [lane::instance $codes vss rst_n]

    # the run ends 100 ps past the energy window, whose end it must contain
    set tstop [expr {($bits + 0.2) * $lane::ui}]
    set low [format %.6f [expr {[bench::vddq] - [bench::param_of driver.spice drv_swing]}]]
    set write [pattern::write 1]
    append write "destroy all\n"
    append write "alter @vdq\[pwl\] = \[ 0 $low $tstop $low \]\n"
    append write "tran 5p $tstop 0 10p\n"
    append write "rusage all\n"
    append write [pattern::write 0]
    set deck [bench::stage_map lane [dict create TSTOP $tstop \
        SAVES "v(vdd) v(vddq) i(vvdd) i(vvddq) v(dq)" WRITE $write]]
    file rename -force $deck pattern.sp
    set values [bench::values [bench::ngspice pattern.sp]]

    # A source left unaltered would give two runs at the one level.
    set ones [bench::value $values dq_mean_1]
    set zeros [bench::value $values dq_mean_0]
    if {$ones - $zeros < 0.1} {
        error "pattern.sp: pad at $ones V with ones and $zeros V with zeros"
    }
}

# Energy in pJ a bit with DQ held at one level, strobe running.
proc pattern::energy {level} {
    variable first_bit
    variable last_bit

    set name pattern_$level
    set start [expr {$first_bit * $lane::ui}]
    set stop [expr {$last_bit * $lane::ui}]
    set values [bench::values [bench::python -m coeffshift.measure energy \
        --vdd ${name}_vdd.dat --vddq ${name}_vddq.dat --start $start --stop $stop \
        --bit-rate [expr {1.0 / $lane::ui}]]]
    return [bench::value $values energy_pj_per_bit]
}

proc bench_pattern {} {
    pattern::simulate
    set ones [pattern::energy 1]
    set zeros [pattern::energy 0]
    bench::figure energy_ones_pj_per_bit [format %.3f $ones]
    bench::figure energy_zeros_pj_per_bit [format %.3f $zeros]
    bench::figure energy_difference_pj_per_bit [format %.3f [expr {abs($ones - $zeros)}]]
}
