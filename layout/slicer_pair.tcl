# ------------------------------------------------------------------------------
# slicer_pair.tcl : Magic layout of the even slicer pair
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/slicer_pair.tcl    (writes build/gds/slicer_pair.gds)

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

drc off
snap internal
set out_dir build/gds
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Threshold DAC (cell thr_dac_core)
# ------------------------------------------------------------------------------

# Drawing helpers, all in um
proc dac_rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum [expr $v]}]
    paint $layer
}

# Contact with its pads; dir gives the long side of the lower pad
proc dac_via {type x y {dir h}} {
    lassign [list [expr $x] [expr $y]] x y
    switch $type {
        mcon {
            dac_rect li $x-0.085 $y-0.085 $x+0.085 $y+0.085
            if {$dir eq "h"} {
                dac_rect m1 $x-0.145 $y-0.115 $x+0.145 $y+0.115
            } else {
                dac_rect m1 $x-0.115 $y-0.145 $x+0.115 $y+0.145
            }
            dac_rect mcon $x-0.085 $y-0.085 $x+0.085 $y+0.085
        }
        via1 {
            if {$dir eq "h"} {
                dac_rect m1 $x-0.18 $y-0.13 $x+0.18 $y+0.13
            } else {
                dac_rect m1 $x-0.13 $y-0.18 $x+0.13 $y+0.18
            }
            dac_rect m2 $x-0.13 $y-0.18 $x+0.13 $y+0.18
            dac_rect via1 $x-0.13 $y-0.13 $x+0.13 $y+0.13
        }
        via2 {
            dac_rect m2 $x-0.14 $y-0.19 $x+0.14 $y+0.19
            dac_rect m3 $x-0.19 $y-0.165 $x+0.19 $y+0.165
            dac_rect via2 $x-0.14 $y-0.14 $x+0.14 $y+0.14
        }
        via3 {
            dac_rect m3 $x-0.25 $y-0.25 $x+0.25 $y+0.25
            dac_rect m4 $x-0.225 $y-0.225 $x+0.225 $y+0.225
            dac_rect via3 $x-0.16 $y-0.16 $x+0.16 $y+0.16
        }
    }
}

# Vertical met2 wire between two heights
proc dac_m2v {net x y1 y2} {
    dac_rect m2 $x-0.13 [expr {min($y1, $y2)}] $x+0.13 [expr {max($y1, $y2)}]
}

# Substrate or well tap strip under a met1 strip
proc dac_tap {type x1 y1 x2 y2} {
    lassign [lmap v [list $x1 $y1 $x2 $y2] {expr $v}] x1 y1 x2 y2
    set diff [expr {$type eq "psc" ? "psd" : "nsd"}]
    dac_rect $diff $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        dac_rect $type $x1+0.12 $ym-0.085 $x2-0.12 $ym+0.085
        dac_rect li $x1+0.04 $ym-0.085 $x2-0.04 $ym+0.085
        dac_rect mcon $x1+0.2 $ym-0.085 $x2-0.2 $ym+0.085
        dac_rect m1 $x1+0.14 $ym-0.115 $x2-0.14 $ym+0.115
    } else {
        dac_rect $type $xm-0.085 $y1+0.12 $xm+0.085 $y2-0.12
        dac_rect li $xm-0.085 $y1+0.04 $xm+0.085 $y2-0.04
        dac_rect mcon $xm-0.085 $y1+0.2 $xm+0.085 $y2-0.2
        dac_rect m1 $xm-0.115 $y1+0.14 $xm+0.115 $y2-0.14
    }
}

# One kit device in a cell of its own, placed by its centre
proc dac_device {cell device params} {
    load $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
}
proc dac_place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# ---- devices ----

dac_device thr_dac_cs_half sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 2 m 31 poverlap 1 guard 0 viagate 0}
dac_device thr_dac_cs_band sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 2 m 2 guard 0 viagate 0}
dac_device thr_dac_cs_edge sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 2 m 1 guard 0 viagate 0}
dac_device thr_dac_cs_side sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 1 m 69 poverlap 1 guard 0 viagate 0}
foreach n {64 32 16 8 4 2 1} {
    dac_device thr_dac_sw$n sky130_fd_pr__nfet_01v8 [list w 0.42 l 0.15 nf $n guard 0 viagate 0]
}
dac_device thr_dac_inv_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0 viagate 0}
dac_device thr_dac_inv_p sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 guard 0 viagate 0}
dac_device thr_dac_rt    sky130_fd_pr__res_high_po_1p41 {w 1.0 l 34 guard 0}
dac_device thr_dac_cdec  sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 2 ny 4}

load thr_dac_core

# ---- floor plan ----

set dac_w   64.92          ;# the MIM array's width
set xc      32.46          ;# array centre
set yc      69.34
set xA      [expr {$xc - 9.1}]
set xB      [expr {$xc + 9.1}]
set x_vss   1.1            ;# left-side met2 verticals
set x_vq    1.9
set x_out   61.9           ;# right-side met2 vertical

dac_place thr_dac_cdec 32.46 63.2

# ------------------------------------------------------------------------------
# Current-source array
# ------------------------------------------------------------------------------

# Unit rows 0..30 and 33..63 are two 31-tile arrays per block, rows 31 and 32
# a band of separate tiles so that one unit (the spare beside the LSB) can
# take its gate from vss.
set rowy {}
for {set r 0} {$r < 64} {incr r} {
    if {$r <= 30} {
        lappend rowy [expr {$yc - 31.365 + 0.97 * $r}]
    } elseif {$r == 31} {
        lappend rowy [expr {$yc - 0.755}]
    } elseif {$r == 32} {
        lappend rowy [expr {$yc + 0.755}]
    } else {
        lappend rowy [expr {$yc + 2.265 + 0.97 * ($r - 33)}]
    }
}
foreach xb [list $xA $xB] {
    dac_place thr_dac_cs_half $xb [expr {$yc - 16.815}]
    dac_place thr_dac_cs_half $xb [expr {$yc + 16.815}]
    dac_place thr_dac_cs_band $xb $yc
    dac_place thr_dac_cs_edge $xb [expr {$yc - 32.875}]
    dac_place thr_dac_cs_edge $xb [expr {$yc + 32.875}]
}
set xDL [expr {$xA - 14.055}]
set xDR [expr {$xB + 14.055}]
dac_place thr_dac_cs_side $xDL $yc
dac_place thr_dac_cs_side $xDR $yc

# Bit of unit (row, column): columns 0..3 are the drains at the left and right
# of blocks A and B. Slot pairs mirrored through the array centre carry the
# same bit, so every bit's centroid sits at the centre and linear gradients
# cancel. Along each column the pairs are dealt out by the trailing zeros of
# their index, which interleaves the bits (7 6 7 5 7 6 7 4 ...) so that each
# bit is spread over the whole array. The LSB's mirror slot is the spare.
proc dac_bit {row column} {
    if {$row >= 32} {
        if {$row == 32 && $column == 3} { return -1 }
        set row    [expr {63 - $row}]
        set column [expr {3 - $column}]
    }
    set j [expr {31 - $row + 32 * $column}]
    if {$j == 0} { return 0 }
    set bit 7
    while {$j % 2 == 0} { set j [expr {$j / 2}]; incr bit -1 }
    return $bit
}

# nbias: gate contact rows of both blocks strapped in li to a collector in the
# gap between the blocks
set grows {}
foreach base [list [expr {$yc - 31.365}] [expr {$yc + 2.265}]] {
    for {set i 0} {$i <= 31} {incr i} { lappend grows [expr {$base - 0.485 + 0.97 * $i}] }
}
foreach y [list [lindex $rowy 31] [lindex $rowy 32]] {
    lappend grows [expr {$y - 0.485}] [expr {$y + 0.485}]
}
set y32 [lindex $rowy 32]
foreach y $grows {
    set xr [expr {$xB + 8.145}]
    if {abs($y - $y32) < 0.6} { set xr [expr {$xB - 0.145}] }
    dac_rect li [expr {$xA - 8.145}] $y-0.085 $xc-0.315 $y+0.085
    dac_rect li $xc+0.315 $y-0.085 $xr $y+0.085
    dac_via mcon [expr {$xc - 0.4}] $y v
    dac_via mcon [expr {$xc + 0.4}] $y v
}
set gbot [expr {$yc - 31.85}]
set gtop [expr {$yc + 31.85}]
set ynb  [expr {$yc - 32.35}]
foreach dx {-0.4 0.4} {
    dac_rect m1 $xc+$dx-0.115 $ynb-0.13 $xc+$dx+0.115 $gtop+0.145
}
dac_rect m1 $xc-0.515 $ynb-0.13 $xc+0.515 $ynb+0.13
dac_via via1 $xc $ynb h

# Spare unit: gate and drain to vss
foreach dy {-0.485 0.485} {
    dac_via mcon [expr {$xB + 0.4}] [expr {$y32 + $dy}] h
    dac_rect m1 $xB-0.115 $y32+$dy-0.115 $xB+0.545 $y32+$dy+0.115
}
dac_rect m1 $xB-0.115 $y32-0.13 $xB+8.405 $y32+0.13

# vss: sources, edge rows and side columns
set ylo [expr {$yc - 34.44}]
set yrail 103.3
foreach xb [list $xA $xB] {
    dac_rect m1 $xb-0.115 $ylo $xb+0.115 $yrail
    foreach ye [list [expr {$yc - 32.875}] [expr {$yc + 32.875}]] {
        dac_rect m1 $xb-8.405 $ye-0.13 $xb+8.405 $ye+0.13
        foreach dy {-0.485 0.485} {
            dac_rect li $xb-8.145 $ye+$dy-0.085 $xb+8.145 $ye+$dy+0.085
            dac_via mcon $xb [expr {$ye + $dy}] v
        }
    }
}
foreach xd [list $xDL $xDR] {
    foreach dx {-4.145 4.145} {
        dac_rect m1 $xd+$dx-0.115 $ylo $xd+$dx+0.115 $yrail
    }
    for {set i 0} {$i <= 69} {incr i} {
        set y [expr {$yc - 34.5 * 0.97 + 0.97 * $i}]
        dac_rect li $xd-4.0 $y-0.085 $xd+4.23 $y+0.085
        dac_via mcon [expr {$xd + 4.145}] $y v
    }
}

# Substrate ring, and tap columns in the gaps beside each block: li only in
# the middle gap, where the nbias collectors run over it in met1
set xring1 4.1
set xring2 60.405
foreach x [list [expr {$xA - 9.1}] [expr {$xB + 9.1}]] {
    dac_tap psc $x-0.205 $ylo $x+0.205 [expr {$yc + 34.44}]
}
dac_rect psd $xc-0.205 $ylo $xc+0.205 [expr {$yc + 34.44}]
dac_rect psc $xc-0.085 $ylo+0.12 $xc+0.085 [expr {$yc + 34.44 - 0.12}]
dac_rect li  $xc-0.085 $ylo $xc+0.085 [expr {$yc + 34.44}]
dac_tap psc $xring1 $ylo [expr {$xring1 + 0.41}] [expr {$yc + 34.44}]
dac_tap psc $xring2 $ylo [expr {$xring2 + 0.41}] [expr {$yc + 34.44}]
dac_tap psc $xring1 $ylo [expr {$xring2 + 0.41}] [expr {$ylo + 0.41}]
dac_tap psc $xring1 [expr {$yc + 34.03}] [expr {$xring2 + 0.41}] [expr {$yc + 34.44}]

# Drains to per-column met2 tracks, one track per bit, bit 7 nearest the drain
set xdrain [list [expr {$xA - 8.29}] [expr {$xA + 8.29}] [expr {$xB - 8.29}] [expr {$xB + 8.29}]]
proc dac_track {column bit} {
    global xA xB
    set t [expr {7 - $bit}]
    switch $column {
        0 { return [expr {$xA - 7.7 + 0.4 * $t}] }
        1 { return [expr {$xA + 7.7 - 0.4 * $t}] }
        2 { return [expr {$xB - 7.7 + 0.4 * $t}] }
        3 { return [expr {$xB + 7.7 - 0.4 * $t}] }
    }
}
array set ttop {}
for {set r 0} {$r < 64} {incr r} {
    set y [lindex $rowy $r]
    for {set c 0} {$c < 4} {incr c} {
        set k [dac_bit $r $c]
        if {$k < 0} { continue }
        set xd [lindex $xdrain $c]
        set xt [dac_track $c $k]
        dac_rect m1 [expr {min($xd - 0.115, $xt - 0.18)}] $y-0.13 [expr {max($xd + 0.115, $xt + 0.18)}] $y+0.13
        dac_via via1 $xt $y h
        set ttop($c,$k) $y
    }
}

# d buses under the array
proc dac_ybus {bit} { return [expr {30.8 + 0.5 * $bit}] }
array set dspan {}
foreach key [array names ttop] {
    lassign [split $key ,] c k
    set xt [dac_track $c $k]
    dac_m2v d$k $xt [expr {[dac_ybus $k] - 0.18}] [expr {$ttop($key) + 0.18}]
    dac_via via1 $xt [dac_ybus $k] h
    lappend dspan($k) $xt
}

# ------------------------------------------------------------------------------
# Steering switches
# ------------------------------------------------------------------------------

# One bit's switch pair: xs (out side) and xsd (vddq side) with equal finger
# counts, their d contacts facing across a channel. Gates leave at the left
# end; returns {x_g x_ba first_d last_d}.
proc dac_slice {n x0 yxs yxsd yout yvq} {
    set p [expr {$n == 1 ? 0.44 : 0.48}]
    set xn [expr {$x0 + $p * $n}]
    set xcen [expr {$x0 + $p * $n / 2.0}]
    dac_place thr_dac_sw$n $xcen $yxs
    dac_place thr_dac_sw$n $xcen $yxsd
    set xg  [expr {$x0 - 1.45}]
    set xba [expr {$x0 - 0.95}]
    foreach y [list $yxs $yxsd] xv [list $xg $xba] {
        foreach dy {-0.485 0.485} {
            dac_rect li $x0-0.55 $y+$dy-0.085 $xn-$p/2.0+0.165 $y+$dy+0.085
        }
        dac_rect li $x0-0.55 $y-0.57 $x0-0.38 $y+0.57
        dac_via mcon [expr {$x0 - 0.465}] $y h
        dac_rect m1 $xv-0.18 $y-0.13 $x0-0.32 $y+0.13
        dac_via via1 $xv $y h
    }
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$x0 + $p * $j}]
        if {$j % 2 == 0} {
            dac_rect m1 $x-0.115 [expr {min($yxs, $yout)}] $x+0.115 [expr {max($yxs, $yout)}]
            dac_rect m1 $x-0.115 [expr {min($yxsd, $yvq)}] $x+0.115 [expr {max($yxsd, $yvq)}]
        } else {
            dac_rect m1 $x-0.115 [expr {min($yxs, $yxsd)}] $x+0.115 [expr {max($yxs, $yxsd)}]
            set xlast $x
        }
    }
    set ych [expr {($yxs + $yxsd) / 2.0}]
    set xfirst [expr {$x0 + $p}]
    dac_rect m1 $xfirst-0.115 $ych-0.13 $xlast+0.115 $ych+0.13
    return [list $xg $xba $xfirst $xlast $xn]
}

# Rows of slices: bit, fingers, first contact. Row 1 is mirrored so that rows
# share their out and vddq buses.
set yout0 29.9
set yvq0  26.0
set yout1 22.1
set yvq1  18.2
set rows [list \
    [list 28.95 26.95 $yout0 $yvq0 {{7 64 5.0} {5 32 37.72}}] \
    [list 23.05 25.05 $yout1 $yvq0 {{7 64 5.0} {4 16 38.72} {3 8 48.4}}] \
    [list 21.15 19.15 $yout1 $yvq1 {{6 64 6.0} {2 4 39.72} {1 2 43.64} {0 1 49.5}}] \
]
array set gline {}
set busx   {}
set placed {}
foreach row $rows {
    lassign $row yxs yxsd yout yvq slices
    foreach s $slices {
        lassign $s k n x0
        lassign [dac_slice $n $x0 $yxs $yxsd $yout $yvq] xg xba xfirst xlast xn
        lappend busx $x0 $xn
        lappend gline(g$k)  [list $xg $yxs]
        lappend gline(ba$k) [list $xba $yxsd]
        lappend placed [list $k $xfirst $xlast [expr {($yxs + $yxsd) / 2.0}]]
    }
}

# d lines rise from each bar at the first place clear of every other vertical
set used [list $xc $x_out $x_vq $x_vss]
foreach k [array names dspan] { lappend used {*}$dspan($k) }
foreach net [array names gline] {
    foreach end $gline($net) { lappend used [lindex $end 0] }
}
foreach slice [lsort -command {apply {{a b} {
        expr {[lindex $a 2] - [lindex $a 1] < [lindex $b 2] - [lindex $b 1] ? -1 : 1}}}} $placed] {
    lassign $slice k xfirst xlast ych
    set xd ""
    for {set x $xlast} {$x >= $xfirst - 0.001} {set x [expr {$x - 0.24}]} {
        if {[lsearch -exact [lmap u $used {expr {abs($u - $x) < 0.4}}] 1] < 0} {
            set xd $x
            break
        }
    }
    if {$xd eq ""} { error "DAC: no free place for the d$k line" }
    lappend used $xd
    dac_via via1 $xd $ych h
    dac_m2v d$k $xd $ych [expr {[dac_ybus $k] + 0.18}]
    dac_via via1 $xd [dac_ybus $k] h
    lappend dspan($k) $xd
}
set xsw_lo [expr {[tcl::mathfunc::min {*}$busx] - 0.2}]
set xsw_hi [expr {[tcl::mathfunc::max {*}$busx] + 0.2}]
foreach y [list $yout0 $yout1] {
    dac_rect m1 $xsw_lo $y-0.25 [expr {$x_out + 0.18}] $y+0.25
    dac_via via1 $x_out $y h
}
dac_rect m1 [expr {$x_vq - 0.18}] $yvq0-0.25 $xsw_hi $yvq0+0.25
dac_via via1 $x_vq $yvq0 h
dac_rect m1 0 $yvq1-0.25 $dac_w $yvq1+0.25
dac_via via1 $x_vq $yvq1 h
dac_tap psc 0.3 17.0 [expr {$dac_w - 0.3}] 17.41
dac_via via1 $x_vss 17.205 h

# d buses
foreach k [array names dspan] {
    set xs [lsort -real $dspan($k)]
    set y [dac_ybus $k]
    dac_rect m1 [expr {[lindex $xs 0] - 0.18}] $y-0.13 [expr {[lindex $xs end] + 0.18}] $y+0.13
}

# ------------------------------------------------------------------------------
# Bit buffers
# ------------------------------------------------------------------------------

set yn   2.5
set yin  4.0
set yo   4.9
set yp   5.5
dac_rect m1 0 0.9 $dac_w 1.5
dac_tap psc 0.3 1.0 [expr {$dac_w - 0.3}] 1.4
dac_rect nwell 4.8 3.9 31.0 7.6
dac_rect m1 0 6.6 $dac_w 7.2
dac_tap nsc 5.1 6.7 30.7 7.1
proc dac_inverter {x input} {
    global yn yin yp
    dac_place thr_dac_inv_n $x $yn
    dac_place thr_dac_inv_p $x $yp
    dac_rect li $x-0.085 $yn+0.4 $x+0.085 $yp-0.445
    dac_rect li $x-0.6 $yin-0.085 $x-0.085 $yin+0.085
    dac_via mcon [expr {$x - 0.515}] $yin h
    if {$input} { dac_via via1 [expr {$x - 0.515}] $yin h }
    dac_rect m1 $x+0.09 $yn-0.21 $x+0.35 $yp+0.21
    dac_rect m1 $x-0.335 1.2 $x-0.105 $yn
    dac_rect m1 $x-0.335 $yp $x-0.105 6.9
}
for {set k 0} {$k < 8} {incr k} {
    set xa [expr {6.0 + 3.2 * $k}]
    set xb [expr {$xa + 1.6}]
    dac_inverter $xa 1
    dac_inverter $xb 0
    dac_m2v b$k [expr {$xa - 0.515}] 0 $yin
    dac_rect m1 $xa+0.09 $yin-0.13 $xb-0.335 $yin+0.13
    dac_via via1 [expr {$xa + 0.22}] $yo v
    dac_via via1 [expr {$xb + 0.22}] $yo v
    lappend gline(ba$k) [list [expr {$xa + 0.22}] $yo]
    lappend gline(g$k)  [list [expr {$xb + 0.22}] $yo]
    set pin(b$k) [expr {$xa - 0.515}]
}

# Gate channel: one met1 track per gate net
set m 0
foreach k {0 1 2 3 4 5 6 7} {
    foreach net [list ba$k g$k] {
        set y [expr {8.3 + 0.5 * $m}]
        set ytrack($net) $y
        set xs {}
        foreach end $gline($net) {
            lassign $end x y0
            dac_m2v $net $x $y0 $y
            dac_via via1 $x $y h
            lappend xs $x
        }
        set xs [lsort -real $xs]
        dac_rect m1 [expr {[lindex $xs 0] - 0.18}] $y-0.13 [expr {[lindex $xs end] + 0.18}] $y+0.13
        incr m
    }
}

# ------------------------------------------------------------------------------
# Load resistors, supplies and decap
# ------------------------------------------------------------------------------

set yr1 121.0
set yr2 118.6
set xr  40.0
dac_place thr_dac_rt $xr $yr1 90
dac_place thr_dac_rt $xr $yr2 90
set xh1 [expr {$xr + 16.945}]   ;# contact heads of the l = 34 body
set xh2 [expr {$xr + 19.05}]
dac_rect m1 $xh1 $yr2-0.45 $xh2 $yr1+0.45
dac_rect m1 $xh1 $yr1-0.13 [expr {$x_out + 0.18}] $yr1+0.13
dac_via via1 $x_out $yr1 h
set xl1 [expr {$xr - 19.05}]
set xl2 [expr {$xr - 16.945}]
dac_rect m1 $xl1 $yr2-0.45 $xl2 $yr1+0.45
dac_rect m1 [expr {$x_vq - 0.18}] $yr1-0.13 $xl2 $yr1+0.13
dac_via via1 $x_vq $yr1 h

# Supply verticals
dac_m2v vss  $x_vss 1.2 [expr {$yrail + 0.45}]
dac_via via1 $x_vss 1.2 h
dac_rect m1 0 $yrail $dac_w [expr {$yrail + 0.9}]
dac_via via1 $x_vss [expr {$yrail + 0.45}] h
dac_m2v vddq $x_vq $yvq1 $yr1
dac_m2v out  $x_out $yout1 127.9
dac_m2v nbias $xc 0 $ynb

# Decap plates: bottom plates joined across the columns and to vddq, top
# plates joined by a met4 bar above the array and taken to out
foreach y {25.0 47.4 79.0 116.0} {
    dac_rect m3 31.8 $y-1.0 33.1 $y+1.0
}
dac_rect m1 $xl1 115.87 $xc+0.18 116.13
dac_rect m1 $xl1 115.87 $xl2 $yr2
dac_via via1 $xc 116.0 h
dac_via via2 $xc 116.0
dac_rect m4 0.395 126.3 30.005 127.9
dac_rect m4 33.455 126.3 63.065 127.9
dac_rect m4 0.395 126.7 63.065 127.9
dac_rect m3 61.55 127.0 63.0 127.9
dac_via via2 $x_out 127.45
dac_via via3 62.6 127.45

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc dac_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
dac_label out   m2 [expr {$x_out - 0.13}] 127.5 [expr {$x_out + 0.13}] 127.9
dac_label nbias m2 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] 0.4
for {set k 0} {$k < 8} {incr k} {
    dac_label b$k m2 [expr {$pin(b$k) - 0.13}] 0 [expr {$pin(b$k) + 0.13}] 0.4
}
foreach net {g5 g6 g7 ba5 ba6 ba7} {
    set xs [lsort -real [lmap e $gline($net) {lindex $e 0}]]
    dac_label $net m1 [lindex $xs 0] [expr {$ytrack($net) - 0.13}] [lindex $xs 0] [expr {$ytrack($net) + 0.13}]
}
dac_label vss  m1 0 0.9 1.0 1.5
dac_label vdd  m1 0 6.6 1.0 7.2
dac_label vddq m1 0 [expr {$yvq1 - 0.25}] 1.0 [expr {$yvq1 + 0.25}]

select top cell
puts "DAC: bbox [lmap v [box values] {expr {$v / 200.0}}]"
file mkdir build/mag
set dac_cells [lsearch -all -inline [cellname list allcells] thr_dac_*]
foreach cell $dac_cells { cellname filepath $cell build/mag }
writeall force {*}$dac_cells
gds write $out_dir/thr_dac_core.gds

# ---- end of threshold DAC ----

# ------------------------------------------------------------------------------
# Slicer (cells cal_mux_core, strongarm_core, sr_latch_core)
# ------------------------------------------------------------------------------

# ---- end of slicer ----

# ------------------------------------------------------------------------------
# Pair (cell slicer_pair)
# ------------------------------------------------------------------------------

# ---- end of pair ----

quit -noprompt
