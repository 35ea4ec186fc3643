# ------------------------------------------------------------------------------
# energy.tcl : rx_lane netlist with a supply feed for every instance
# ------------------------------------------------------------------------------

namespace eval energy {
    variable supplies {vdd vddq}
    variable rewritten {}
}

# SPICE text as cards, continuation lines joined; comment lines stay cards.
proc energy::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $cards]} {
                error "continuation line before any card"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Subcircuits of a netlist: dict name -> {ports cards}.
proc energy::subcircuits {text} {
    set circuits [dict create]
    set name ""
    foreach card [energy::cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set body {}
        } elseif {$first eq ".ends"} {
            if {$name eq ""} {
                error ".ends outside a subcircuit"
            }
            dict set circuits $name [list $ports $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $card
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $circuits
}

# Instance card as {name nodes cell parameters}.
proc energy::instance_parts {words} {
    set last [llength $words]
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string first = [lindex $words $i]] >= 0} {
            set last $i
            break
        }
    }
    if {$last < 3} {
        error "instance card too short: [join $words]"
    }
    return [list [lindex $words 0] [lrange $words 1 [expr {$last - 2}]] \
                [lindex $words [expr {$last - 1}]] [lrange $words $last end]]
}

# Rewrites one subcircuit so that every instance takes each supply it uses
# from a net of its own, {supply}_{instance}. Instances of a subcircuit of the
# same file are split inside as well, and their rewritten copy is kept in
# energy::rewritten. Returns {ports cards feeds}, feeds a list of
# {path supply net cell}, path the instance names joined by dots. The supply ports are replaced by the feed nets, or kept
# with the feed nets added after the ports where keep_ports is set.
proc energy::split_circuit {circuits name keep_ports} {
    variable supplies
    variable rewritten
    lassign [dict get $circuits $name] ports body
    set feeds {}
    set cards {}
    foreach card $body {
        set words [regexp -all -inline {\S+} $card]
        if {![llength $words] || ![string match -nocase x* [lindex $words 0]]} {
            lappend cards $card
            continue
        }
        lassign [energy::instance_parts $words] instance nodes cell parameters
        set new {}
        if {[dict exists $circuits $cell]} {
            lassign [energy::split_circuit $circuits $cell 0] child_ports child_cards child_feeds
            dict set rewritten $cell [list $child_ports $child_cards]
            set original [lindex [dict get $circuits $cell] 0]
            if {[llength $original] != [llength $nodes]} {
                error "$instance: [llength $nodes] nodes for the [llength $original] ports of $cell"
            }
            foreach port $original node $nodes {
                if {$port ni $supplies} {
                    lappend new $node
                    continue
                }
                if {$node ne $port} {
                    error "$instance joins $node to the $port port of $cell"
                }
                foreach feed $child_feeds {
                    lassign $feed child_path supply net leaf
                    if {$supply eq $port} {
                        set path $instance.$child_path
                        set net ${supply}_[string map {. _} $path]
                        lappend new $net
                        lappend feeds [list $path $supply $net $leaf]
                    }
                }
            }
        } else {
            set used {}
            foreach node $nodes {
                if {$node ni $supplies} {
                    lappend new $node
                    continue
                }
                if {$node ni $used} {
                    lappend used $node
                    lappend feeds [list $instance $node ${node}_$instance $cell]
                }
                lappend new ${node}_$instance
            }
        }
        lappend cards [join [concat $instance $new $cell $parameters]]
    }

    # no supply may be left on a card after the split
    foreach card $cards {
        if {[string match {\**} [string trim $card]]} {
            continue
        }
        foreach word [lrange [regexp -all -inline {\S+} $card] 1 end] {
            if {$word in $supplies} {
                error "$name keeps $word on: $card"
            }
        }
    }

    set new_ports {}
    foreach port $ports {
        if {$port in $supplies && !$keep_ports} {
            foreach feed $feeds {
                if {[lindex $feed 1] eq $port} {
                    lappend new_ports [lindex $feed 2]
                }
            }
        } else {
            lappend new_ports $port
        }
    }
    if {$keep_ports} {
        foreach feed $feeds {
            lappend new_ports [lindex $feed 2]
        }
    }
    return [list $new_ports $cards $feeds]
}

# Split copy of rx_lane.spice, with the feed nets added as ports of rx_lane
# after its own. Every other card stays as it was.
proc energy::split_lane {text} {
    variable rewritten
    set rewritten [dict create]
    set circuits [energy::subcircuits $text]
    if {![dict exists $circuits rx_lane]} {
        error "rx_lane.spice holds no rx_lane"
    }
    lassign [energy::split_circuit $circuits rx_lane 1] ports cards feeds
    set out "* rx_lane with a supply feed for every instance, written by bench_energy.tcl\n"
    append out "\n.subckt rx_lane [join $ports]\n[join $cards \n]\n.ends rx_lane\n"
    dict for {name circuit} $circuits {
        if {$name eq "rx_lane"} {
            continue
        }
        if {[dict exists $rewritten $name]} {
            set circuit [dict get $rewritten $name]
        }
        lassign $circuit ports body
        append out "\n.subckt $name [join $ports]\n[join $body \n]\n.ends $name\n"
    }
    return [list $out $feeds]
}
