#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# channel.tcl : writes the RLGC ladder model of the DQ channel
# ------------------------------------------------------------------------------
# Usage: tclsh channel/channel.tcl > channel/channel.spice

# ------------------------------------------------------------------------------
# Line constants
# ------------------------------------------------------------------------------

# The ladder holds the loss and a lossless T line the rest of the delay,
# because LTRA stalls in ngspice 45 and TXL and CPL give no valid AC result.
# Each lumped section keeps 15 ps of line, which puts its cutoff near 20 GHz.
set z0           40.0
set pad_cap      200e-15
set section_tau  15e-12
set skin_corners {50e6 500e6 5e9}
set diel_corners {100e6 1e9 10e9}

# Segments from the DRAM pad (near) to the controller pad (far). The loss
# values are fitted to 10.25 dB at 1 GHz between 40 ohm ports, not derived
# from a stack-up.
#   name        delay     R dc    R skin 1 GHz   G 1 GHz    sections
set segments {
    stub        40e-12    0.10     2.0           0.6e-3     1
    connector   30e-12    0.05     1.0           0.3e-3     1
    trace      600e-12    1.20    30.0          25.4e-3     3
    package    100e-12    0.30     4.0           3.0e-3     1
}

# ------------------------------------------------------------------------------
# Loss branches
# ------------------------------------------------------------------------------

set pi [expr {acos(-1.0)}]

# Real part at frequency f of a branch that turns on above corner fc with
# amplitude a: a * x^2 / (1 + x^2), x = f / fc.
proc branch_real {a fc f} {
    set x [expr {double($f) / $fc}]
    return [expr {$a * $x * $x / (1.0 + $x * $x)}]
}

# Skin effect: R||L pairs in series, amplitudes rising as sqrt(fc), scaled so
# that the series resistance at 1 GHz is r_1ghz. Returns {R L} pairs.
proc skin_pairs {r_1ghz} {
    global skin_corners pi
    set sum 0.0
    foreach fc $skin_corners {
        set sum [expr {$sum + [branch_real [expr {sqrt($fc)}] $fc 1e9]}]
    }
    set pairs {}
    foreach fc $skin_corners {
        set r [expr {$r_1ghz * sqrt($fc) / $sum}]
        lappend pairs $r [expr {$r / (2.0 * $pi * $fc)}]
    }
    return $pairs
}

# Dielectric loss: series R-C branches to ground, conductance rising as fc,
# scaled so that the shunt conductance at 1 GHz is g_1ghz. Returns {R C} pairs.
proc diel_branches {g_1ghz} {
    global diel_corners pi
    set sum 0.0
    foreach fc $diel_corners {
        set sum [expr {$sum + [branch_real $fc $fc 1e9]}]
    }
    set branches {}
    foreach fc $diel_corners {
        set g [expr {$g_1ghz * $fc / $sum}]
        lappend branches [expr {1.0 / $g}] [expr {$g / (2.0 * $pi * $fc)}]
    }
    return $branches
}

proc value {x} {
    return [format %.5g $x]
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

set r_dc_total 0.0
set delay_total 0.0
set lumped_total 0.0
set body {}

append body "\n* pad and ESD, DRAM side\n"
append body [format "%-18s %-15s %-15s %s\n" cpad_near near vss [value $pad_cap]]

set node near
foreach {name delay r_dc r_skin g_diel count} $segments {
    set delay_total [expr {$delay_total + $delay}]
    set r_dc_total [expr {$r_dc_total + $r_dc}]
    set inductance [expr {$z0 * $section_tau}]
    set capacitance [expr {$section_tau / $z0}]
    set pairs [skin_pairs [expr {$r_skin / $count}]]
    set branches [diel_branches [expr {$g_diel / $count}]]

    for {set i 1} {$i <= $count} {incr i} {
        set tag ${name}$i
        set lumped_total [expr {$lumped_total + $section_tau}]
        append body "\n* $name, section $i of $count\n"
        append body [format "%-18s %-15s %-15s %s\n" r_$tag $node ${tag}_a [value [expr {$r_dc / $count}]]]
        append body [format "%-18s %-15s %-15s %s\n" l_$tag ${tag}_a ${tag}_b [value $inductance]]
        set from ${tag}_b
        set k 1
        set last [expr {[llength $pairs] / 2}]
        foreach {r l} $pairs {
            set to [expr {$k == $last ? $tag : "${tag}_s$k"}]
            append body [format "%-18s %-15s %-15s %s\n" rskin${k}_$tag $from $to [value $r]]
            append body [format "%-18s %-15s %-15s %s\n" lskin${k}_$tag $from $to [value $l]]
            set from $to
            incr k
        }
        append body [format "%-18s %-15s %-15s %s\n" c_$tag $tag vss [value $capacitance]]
        set k 1
        foreach {r c} $branches {
            append body [format "%-18s %-15s %-15s %s\n" rdiel${k}_$tag $tag ${tag}_d$k [value $r]]
            append body [format "%-18s %-15s %-15s %s\n" cdiel${k}_$tag ${tag}_d$k vss [value $c]]
            incr k
        }
        set node $tag
    }
}

set line_delay [expr {$delay_total - $lumped_total}]
append body "\n* remaining delay, lossless\n"
append body [format "%-18s %-15s %-15s z0=%s td=%s rel=10\n" t_delay "$node vss" "far vss" [value $z0] [value $line_delay]]

append body "\n* pad and ESD, controller side\n"
append body [format "%-18s %-15s %-15s %s\n" cpad_far far vss [value $pad_cap]]

puts "* ------------------------------------------------------------------------------"
puts "* channel.spice : generated by channel/channel.tcl, do not edit"
puts "* ------------------------------------------------------------------------------"
puts [format "* DC resistance %.3f ohm, delay %.0f ps of which %.0f ps in t_delay" \
    $r_dc_total [expr {$delay_total * 1e12}] [expr {$line_delay * 1e12}]]
puts ""
puts ".subckt channel near far vss"
puts -nonewline $body
puts ""
puts ".ends channel"
