# ------------------------------------------------------------------------------
# bench_pattern.tcl : lane energy with DQ held at all ones and all zeros
# ------------------------------------------------------------------------------

source [file join $bench::root benches lane.tcl]

namespace eval pattern {
    variable bits 64
    variable reset_release 8e-9
    # energy over whole strobe periods after the reset and the deserialisers' fill
    variable first_bit 24
    variable last_bit 62
    # The codes sit near those trained at tt. They set only the DAC currents,
    # which the two runs share, so training is left out of this bench.
    variable codes {ep 71 en 95 op 71 on 95 el 27 ec 19 eh 11 vc 83 dly 45}
}

# Energy in pJ a bit with DQ held at one level, strobe running.
proc pattern::energy {level} {
    variable bits
    variable reset_release
    variable codes
    variable first_bit
    variable last_bit

    set sent [lrepeat $bits $level]
    set stim [lane::driver dq dq_near $sent]
    append stim [lane::strobe $bits]
    append stim "vrst rst_src 0 pwl(0 0 [expr {$reset_release - 30e-12}] 0\
        [expr {$reset_release + 30e-12}] {vdd})\n"
    append stim "rrst rst_src rst_n 1k\n"
    bench::write_file stim.spice $stim
    bench::write_file lane_inst.spice [lane::instance $codes vss rst_n]

    set name pattern_$level
    set write "let vdd_current = -i(vvdd)\nlet vddq_current = -i(vvddq)\n"
    append write "wrdata ${name}_vdd.dat v(vdd) vdd_current\n"
    append write "wrdata ${name}_vddq.dat v(vddq) vddq_current"
    set tstop [expr {$bits * $lane::ui}]
    set deck [bench::stage_map lane [dict create TSTOP $tstop \
        SAVES "v(vdd) v(vddq) i(vvdd) i(vvddq) v(dq)" WRITE $write]]
    file rename -force $deck $name.sp
    bench::ngspice $name.sp

    set start [expr {$first_bit * $lane::ui}]
    set stop [expr {$last_bit * $lane::ui}]
    set values [bench::values [bench::python -m coeffshift.measure energy \
        --vdd ${name}_vdd.dat --vddq ${name}_vddq.dat --start $start --stop $stop \
        --bit-rate [expr {1.0 / $lane::ui}]]]
    return [bench::value $values energy_pj_per_bit]
}

proc bench_pattern {} {
    set ones [pattern::energy 1]
    set zeros [pattern::energy 0]
    bench::figure energy_ones_pj_per_bit [format %.3f $ones]
    bench::figure energy_zeros_pj_per_bit [format %.3f $zeros]
    bench::figure energy_difference_pj_per_bit [format %.3f [expr {abs($ones - $zeros)}]]
}
