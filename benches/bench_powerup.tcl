# ------------------------------------------------------------------------------
# bench_powerup.tcl : thresholds settling after power-up
# ------------------------------------------------------------------------------

namespace eval powerup {
    # supply ramps from 0 V, and the time each record runs on after its ramp
    variable ramps {fast 10e-9 slow 100e-6}
    variable after {fast 60e-6 slow 20e-6}
    variable step 1e-9
    variable step_max 20e-9
    # the error is also read at CAL_SETTLE, 256 words of 8 ns
    variable cal_settle 2.048e-6
    variable names {even_p even_n odd_p odd_n err_low err_centre err_high vcal}
}

# One ramp: stages powerup.sp under its own name, runs it and returns the
# extractor's figures for the eight levels.
proc powerup::run {label} {
    variable ramps
    variable after
    variable step
    variable step_max
    variable cal_settle
    variable names

    set ramp [dict get $ramps $label]
    set tstop [expr {$ramp + [dict get $after $label]}]
    set data powerup_$label.dat
    bench::stage_map powerup [dict create RAMP $ramp STEP $step TSTOP $tstop \
                                  TMAX $step_max DATA $data]
    set deck powerup_$label.sp
    file rename -force powerup.sp $deck
    bench::ngspice $deck

    # nominal LSB, VDDQ / 600 by the ratio of R_T to R_B
    set lsb [expr {[bench::vddq] / 600.0}]
    set output [bench::python -m coeffshift.measure powerup --data $data \
                    --names [join $names ,] --ready $ramp --at $cal_settle --lsb $lsb]
    return [bench::values $output]
}

proc bench_powerup {} {
    foreach label {fast slow} {
        set values [powerup::run $label]
        foreach {figure name} {settle_us powerup_settle_s vcal_settle_us powerup_vcal_settle_s} {
            bench::figure ${label}_$figure [format %.2f [expr {1e6 * [bench::value $values $name]}]]
        }
        bench::figure ${label}_error_at_cal_settle_lsb \
            [format %.2f [bench::value $values powerup_error_lsb]]
    }
}
