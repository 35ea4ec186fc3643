# ------------------------------------------------------------------------------
# lib.tcl : shared procedures of the command benches
# ------------------------------------------------------------------------------

namespace eval bench {
    variable root ""
    variable dir ""
    variable corner ""
}

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# Works in $SIGNOFF_DIR, with the header and cells under fixed names there.
proc bench::setup {project_root} {
    variable root $project_root
    variable dir [file normalize [bench::env SIGNOFF_DIR]]
    variable corner [bench::env SIGNOFF_CORNER]
    file mkdir $dir
    cd $dir
    foreach {var name} {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice} {
        set source [file normalize [bench::env $var]]
        if {![file exists $source]} {
            error "$var names a missing file: $source"
        }
        if {$source ne [file join $dir $name]} {
            file copy -force $source [file join $dir $name]
        }
    }
    foreach source {channel/channel.spice benches/driver.spice circuits/rx_lane.spice} {
        set path [file join $root $source]
        if {[file exists $path]} {
            file copy -force $path [file join $dir [file tail $source]]
        }
    }
}

proc bench::vdd {}  { return [bench::env SIGNOFF_VDD] }
proc bench::vddq {} { return [bench::env SIGNOFF_VDDQ] }

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Copies benches/NAME.sp into the run folder and writes params.spice beside it.
proc bench::stage {template {params {}}} {
    variable root
    variable dir
    set source [file join $root benches $template.sp]
    if {![file exists $source]} {
        error "missing deck $source"
    }
    file copy -force $source [file join $dir $template.sp]
    bench::write_params $params
    return $template.sp
}

proc bench::write_params {params} {
    variable dir
    set out [open [file join $dir params.spice] w]
    puts $out "* written by benches/lib.tcl for one run"
    dict for {name value} $params {
        puts $out ".param $name=$value"
    }
    close $out
}

proc bench::write_file {name text} {
    variable dir
    set out [open [file join $dir $name] w]
    puts -nonewline $out $text
    close $out
}

# Runs one deck in batch mode and returns its log. Any error line or failed
# measure voids the run, because ngspice itself exits 0 on both.
proc bench::ngspice {deck} {
    variable dir
    set log [file rootname $deck].log
    set before [bench::cpu_seconds]
    if {[catch {exec ngspice -b $deck -o $log 2>@1} output]} {
        error "ngspice failed on $deck: $output"
    }
    bench::log_cpu $deck [expr {[bench::cpu_seconds] - $before}]
    set text [bench::read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {failed!|^\s*error|simulation interrupted|timestep too small|singular matrix} $line]} {
            error "$deck: $line (see [file join $dir $log])"
        }
    }
    return $text
}

proc bench::read_file {name} {
    set in [open $name r]
    set text [read $in]
    close $in
    return $text
}

# Values printed as "name = number" by echo, print or meas.
proc bench::values {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.\[\]()#]*)\s*=\s*([-+0-9.eE]+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc bench::value {values name} {
    set key [string tolower $name]
    if {![dict exists $values $key]} {
        error "no value named $name in the log"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value]} {
        error "value $name is not a number: $value"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# PWL text for a bit sequence: one level per bit, linear edges of the given
# 0-100 % time centred on the bit boundary. Times in seconds.
proc bench::pwl_bits {bits ui edge high low {start 0}} {
    set level(1) $high
    set level(0) $low
    set previous [lindex $bits 0]
    set points [list 0 $level($previous)]
    set t $start
    foreach bit $bits {
        if {$bit != $previous} {
            lappend points [format %.6e [expr {$t - $edge / 2.0}]] $level($previous)
            lappend points [format %.6e [expr {$t + $edge / 2.0}]] $level($bit)
        }
        set previous $bit
        set t [expr {$t + $ui}]
    }
    lappend points [format %.6e $t] $level($previous)
    return $points
}

# PRBS7 (x^7 + x^6 + 1), 127 bits from a nonzero seed.
proc bench::prbs7 {count {seed 0x7f}} {
    set state $seed
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# The first bits of the logic's PRBS7 generator, run in Icarus from its
# pattern port, so that the benches send what the logic writes.
proc bench::logic_prbs7 {count {seed 0x7f}} {
    set text [string trim [bench::python [file join $bench::root tb pattern_words.py] \
                               pattern_build $count $seed]]
    if {![regexp {^[01]+$} $text] || [string length $text] != $count} {
        error "the logic's PRBS7 generator gave [string length $text] bits of $count"
    }
    return [split $text {}]
}

# ------------------------------------------------------------------------------
# Figures and CPU time
# ------------------------------------------------------------------------------

proc bench::figure {name value} {
    puts "$name = $value"
    flush stdout
}

# CPU seconds of this process and every child it has waited for.
proc bench::cpu_seconds {} {
    set stat [bench::read_file /proc/[pid]/stat]
    set fields [lrange [split [string range $stat [expr {[string last ) $stat] + 2}] end]] 11 14]
    set ticks [expr [join $fields +]]
    set hertz [exec getconf CLK_TCK]
    return [expr {double($ticks) / $hertz}]
}

# One line a child run in cpu.txt of the run folder: CPU seconds, then what ran.
proc bench::log_cpu {what seconds} {
    variable dir
    set out [open [file join $dir cpu.txt] a]
    puts $out [format "%8.1f  %s" $seconds $what]
    close $out
}

# Runs Python with the model on its path, in the run folder. Standard error
# goes to python.log, so only "name = number" lines come back.
proc bench::python {args} {
    variable root
    set ::env(PYTHONPATH) [file join $root model]
    set before [bench::cpu_seconds]
    if {[catch {exec python3 {*}$args 2>>python.log} output]} {
        error "python3 $args failed: $output (see python.log)"
    }
    bench::log_cpu "python3 [lrange $args 0 2]" [expr {[bench::cpu_seconds] - $before}]
    return $output
}

# Code bits as node names tied to vdd or vss, bit 0 first.
proc bench::code_nodes {code width} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $width)} {
        error "code $code does not fit $width bits"
    }
    set nodes {}
    for {set i 0} {$i < $width} {incr i} {
        lappend nodes [expr {($code >> $i) & 1 ? "vdd" : "vss"}]
    }
    return $nodes
}

# A .param value from a deck file in the run folder, e.g. drv_swing of driver.spice.
proc bench::param_of {file name} {
    foreach line [split [bench::read_file $file] \n] {
        if {[regexp -nocase "^\\s*\\.param\\s.*\\m${name}\\s*=\\s*(\[-+0-9.eE\]+)" $line -> value]} {
            return $value
        }
    }
    error "$file sets no parameter $name"
}

# Copies benches/NAME.sp into the run folder with @TOKEN@ fields filled.
proc bench::stage_map {template fields} {
    variable root
    variable dir
    set text [bench::read_file [file join $root benches $template.sp]]
    set map {}
    dict for {key value} $fields {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text token]} {
        error "$template.sp: field $token left unfilled"
    }
    bench::write_file $template.sp $text
    return $template.sp
}

# ------------------------------------------------------------------------------
# Operating point guesses
# ------------------------------------------------------------------------------

# Writes the initial transient solution printed in an ngspice log as .nodeset
# lines. Branch currents, device-internal nodes (names with #) and nodes that
# match a pattern of skip are left out, so that every node left is one that
# the deck reading the file has.
proc bench::nodeset_from_log {log file {skip {}}} {
    set lines {}
    set table 0
    foreach line [split [bench::read_file $log] \n] {
        if {[string match "Initial Transient Solution*" $line]} {
            set table 1
            continue
        }
        if {!$table} {
            continue
        }
        if {[string trim $line] eq "" && [llength $lines] > 0} {
            break
        }
        if {![regexp {^\s*([^\s#]+)\s+([-+]?[0-9][-+0-9.eE]*)\s*$} $line -> name value]} {
            continue
        }
        set keep 1
        foreach pattern $skip {
            if {[string match $pattern $name]} {
                set keep 0
                break
            }
        }
        if {$keep} {
            lappend lines ".nodeset v($name)=$value"
        }
    }
    if {[llength $lines] == 0} {
        error "$log holds no initial transient solution"
    }
    bench::write_file $file "[join $lines \n]\n"
}
