# ------------------------------------------------------------------------------
# bench_energy.tcl : lane receive energy by block
# ------------------------------------------------------------------------------

source [file join $bench::root benches bench_lane.tcl]
source [file join $bench::root benches energy.tcl]

# ------------------------------------------------------------------------------
# Split run
# ------------------------------------------------------------------------------

# The lane's deck, with only the netlist and the instance swapped for the
# split ones, so the simulator settings stay the lane's.
proc energy::deck {tstop saves write} {
    set text [bench::read_file [file join $bench::root benches lane.sp]]
    set map [list \
        ".include rx_lane.spice"   ".include rx_lane_split.spice" \
        ".include lane_inst.spice" ".include energy_inst.spice\n.include energy_feeds.spice" \
        @TSTOP@ $tstop @SAVES@ $saves @WRITE@ $write]
    foreach {from to} $map {
        if {[string first $from $text] < 0} {
            error "lane.sp holds no $from"
        }
    }
    set text [string map $map $text]
    bench::write_file energy.sp $text
    return energy.sp
}

proc energy::run {} {
    set bits [split [string trim [bench::read_file sent.txt]] {}]
    set count [llength $bits]

    lassign [energy::split_lane [bench::read_file rx_lane.spice]] netlist feeds
    bench::write_file rx_lane_split.spice $netlist

    # the lane's own vdd and vddq keep what the top holds outside the instances
    set instance [string trimright [lane::instance [lane::codes] vss rst_n]]
    if {![regsub { rx_lane$} $instance "" instance]} {
        error "lane instance does not end in rx_lane"
    }
    set sources ""
    set table "top ties vdd vvdd\ntop ties vddq vvddq\n"
    set currents {i(vvdd) i(vvddq)}
    foreach feed $feeds {
        lassign $feed path supply net cell
        append instance " $net"
        append sources "v$net $net 0 {$supply}\n"
        append table "$path $cell $supply v$net\n"
        lappend currents i(v$net)
    }
    bench::write_file energy_inst.spice "$instance rx_lane\n"
    bench::write_file energy_feeds.spice $sources
    bench::write_file energy_feeds.txt $table

    set signals {v(rx_clk)}
    for {set i 0} {$i < 8} {incr i} { lappend signals v(rx_data$i) }
    for {set i 0} {$i < 12} {incr i} { lappend signals v(rx_err$i) }
    lappend signals v(xlane.clk_even) {*}$currents
    set write "wrdata energy.dat [join $signals]"
    set deck [energy::deck [expr {$count * $lane::ui}] [join $signals] $write]
    # CPU seconds from the process, since ngspice's analysis times follow
    # the wall clock
    set before [bench::cpu_seconds]
    set log [bench::ngspice $deck]
    if {![regexp {Transient analysis time\s*=\s*([0-9.eE+-]+)} $log]} {
        error "energy.sp: no transient analysis time in its log"
    }
    bench::figure split_transient_cpu_s [format %.1f [expr {[bench::cpu_seconds] - $before}]]
}

proc bench_energy {} {
    lane::sent
    blocks::run --bits sent.txt --warmup $lane::warmup --compared $lane::compared
    set lane [lane::run]
    foreach name {bit_errors bits_compared energy_pj_per_bit vtt_power_mw} {
        bench::figure lane_$name [dict get $lane $name]
    }

    energy::run
    set figures [bench::values [bench::python [file join $bench::root benches energy_figures.py] \
        --data energy.dat --feeds energy_feeds.txt --sent sent.txt --warmup $lane::warmup \
        --ui $lane::ui --vdd [bench::vdd] --vddq [bench::vddq] --reset $lane::reset_release \
        --pulse pulse.json --aperture aperture.json \
        --lane-energy [dict get $lane energy_pj_per_bit] --table energy.csv]]
    dict for {name value} $figures {
        bench::figure $name $value
    }
}
