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
    set deck [bench::stage_map pulse [dict create PROBE $lane::pulse_probe SWING $swing \
        TSTOP $tstop]]
    set values [bench::values [bench::ngspice $deck]]

    bench::python -m coeffshift.blockrun pulse --data pulse.dat \
        --start [expr {$lead * $ui}] --ui $ui --vddq [bench::vddq] \
        --zeros [bench::value $values v_zeros_dc] --ones [bench::value $values v_ones_dc] \
        --out pulse.json
}

# ------------------------------------------------------------------------------
# Tail table at this corner
# ------------------------------------------------------------------------------

# The tail network's response at every pole code, as the tail bench measures
# it (bench_tail.tcl), and the table of LSB_t and r that the model reads.
# The levels' operating-point sweep is the tail bench's alone.
proc blocks::tail_table {} {
    bench::write_params {}
    set bits [tail::bits]
    bench::write_file tail_bits.txt "[join $bits {}]\n"
    tail::stimulus $bits

    set lsb {}
    set poles {}
    for {set pole 0} {$pole < 8} {incr pole} {
        set figures [tail::response $pole $bits]
        lappend poles [expr {([dict get $figures r_even] + [dict get $figures r_odd]) / 2.0}]
        set a [expr {([dict get $figures a_even_mv] + [dict get $figures a_odd_mv]) / 2.0}]
        lappend lsb [expr {$a / $tail::tail_code / 1000.0}]
    }
    bench::python -m coeffshift.tail table --corner [bench::env SIGNOFF_CORNER] \
        --vddq [bench::vddq] --lsb {*}$lsb --r {*}$poles --out tail.json
}

# ------------------------------------------------------------------------------
# Model training at this corner
# ------------------------------------------------------------------------------

# Trains coeffshift_ctrl in Icarus on the model of this corner. Returns the
# model's figures, leaves the logic's codes in codes.json and its
# accumulators after every adapted word in trace.json.
proc blocks::train {args} {
    if {![string is double -strict $lane::aperture_ps]} {
        error "no aperture measured at this corner"
    }
    set output [bench::python -m coeffshift.train --pulse pulse.json --strobe strobe.json \
                    --dac dac.json --out codes.json --trace trace.json \
                    --aperture-ps $lane::aperture_ps --comparator aperture.json --logic {*}$args]
    return [bench::values $output]
}

# With -noise, the slicer noise and the clock jitter are measured at this
# corner (noise.tcl) and the model's estimates use them. Otherwise the model
# keeps its default noise and jitter. With -tail, the tail table is made at
# this corner and the training trains the tail too; without it the tail
# stays off, as the transistor lane has no tail at its comparators yet.
# Both options come before the training's own arguments.
proc blocks::run {args} {
    set measure 0
    set with_tail 0
    while {[lindex $args 0] in {-noise -tail}} {
        if {[lindex $args 0] eq "-noise"} {
            set measure 1
        } else {
            set with_tail 1
        }
        set args [lrange $args 1 end]
    }
    set figures [aperture::measure]
    set lane::aperture_ps [dict get $figures even_ps]
    set noise [dict create]
    if {$measure} {
        set noise [dict merge [noise::slicer [dict get $figures gain_ep]] [noise::jitter]]
        lappend args --noise-mv [dict get $noise slicer_noise_mv] \
            --jitter-ps [dict get $noise clock_jitter_ps]
    }
    blocks::pulse
    dac::table
    strobe::instants
    if {$with_tail} {
        blocks::tail_table
        lappend args --tail tail.json
    }
    return [dict merge [blocks::train {*}$args] $noise [blocks::prefixed aperture_ $figures]]
}

proc blocks::prefixed {prefix figures} {
    set out [dict create]
    dict for {name value} $figures {
        dict set out $prefix[string map [list $prefix {}] $name] $value
    }
    return $out
}
