# ------------------------------------------------------------------------------
# blocks.tcl : block runs that feed the budget model
# ------------------------------------------------------------------------------

namespace eval blocks {}

# ------------------------------------------------------------------------------
# Pulse response of the loaded receiver input
# ------------------------------------------------------------------------------

proc blocks::pulse {} {
    set ui $lane::ui
    set lead 8
    set tail 40
    set bits [concat [lrepeat $lead 0] 1 [lrepeat $tail 0]]

    bench::write_params {}
    bench::write_file stim.spice [lane::driver dq dq_near $bits 0 dq_ref]
    set swing [bench::param_of driver.spice drv_swing]
    set tstop [expr {($lead + 1 + $tail) * $ui}]
    set probe [string map {xlane. {}} $lane::probe_in]
    set deck [bench::stage_map pulse [dict create PROBE $probe SWING $swing TSTOP $tstop]]
    set values [bench::values [bench::ngspice $deck]]

    bench::python -m coeffshift.blockrun pulse --data pulse.dat \
        --start [expr {$lead * $ui}] --ui $ui --vddq [bench::vddq] \
        --zeros [bench::value $values v_zeros_dc] --ones [bench::value $values v_ones_dc] \
        --out pulse.json
}

# ------------------------------------------------------------------------------
# Model training at this corner
# ------------------------------------------------------------------------------

# Returns the model's figures and leaves codes.json in the run folder.
proc blocks::train {args} {
    set output [bench::python -m coeffshift.train --pulse pulse.json --strobe strobe.json \
                    --dac dac.json --out codes.json --aperture-ps $lane::aperture_ps {*}$args]
    return [bench::values $output]
}

proc blocks::run {args} {
    blocks::pulse
    dac::table
    strobe::instants
    return [blocks::train {*}$args]
}
