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

# Rectangle in um, corners may be expressions
proc dac_rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum [expr $v]}]
    paint $layer
}

# Contact with its pads, h or v for the long side of the lower pad
proc dac_via {type x y {dir h}} {
    lassign [list [expr $x] [expr $y]] x y
    switch $type {
        mcon {
            lassign [expr {$dir eq "h" ? {0.145 0.115} : {0.115 0.145}}] dx dy
            dac_rect li   $x-0.085 $y-0.085 $x+0.085 $y+0.085
            dac_rect m1   $x-$dx   $y-$dy   $x+$dx   $y+$dy
            dac_rect mcon $x-0.085 $y-0.085 $x+0.085 $y+0.085
        }
        via1 {
            lassign [expr {$dir eq "h" ? {0.18 0.13} : {0.13 0.18}}] dx dy
            dac_rect m1   $x-$dx   $y-$dy   $x+$dx   $y+$dy
            dac_rect m2   $x-0.13  $y-0.18  $x+0.13  $y+0.18
            dac_rect via1 $x-0.13  $y-0.13  $x+0.13  $y+0.13
        }
        via2 {
            dac_rect m2   $x-0.14  $y-0.19  $x+0.14  $y+0.19
            dac_rect m3   $x-0.19  $y-0.165 $x+0.19  $y+0.165
            dac_rect via2 $x-0.14  $y-0.14  $x+0.14  $y+0.14
        }
        via3 {
            dac_rect m3   $x-0.25  $y-0.25  $x+0.25  $y+0.25
            dac_rect m4   $x-0.225 $y-0.225 $x+0.225 $y+0.225
            dac_rect via3 $x-0.16  $y-0.16  $x+0.16  $y+0.16
        }
    }
}

# Tap strip (psc or nsc) with li, mcon and met1 along its length
proc dac_tap {type x1 y1 x2 y2} {
    lassign [lmap v [list $x1 $y1 $x2 $y2] {expr $v}] x1 y1 x2 y2
    dac_rect [expr {$type eq "psc" ? "psd" : "nsd"}] $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set m [expr {($y1 + $y2) / 2.0}]
        dac_rect $type $x1+0.12 $m-0.085 $x2-0.12 $m+0.085
        dac_rect li    $x1+0.04 $m-0.085 $x2-0.04 $m+0.085
        dac_rect mcon  $x1+0.2  $m-0.085 $x2-0.2  $m+0.085
        dac_rect m1    $x1+0.14 $m-0.115 $x2-0.14 $m+0.115
    } else {
        set m [expr {($x1 + $x2) / 2.0}]
        dac_rect $type $m-0.085 $y1+0.12 $m+0.085 $y2-0.12
        dac_rect li    $m-0.085 $y1+0.04 $m+0.085 $y2-0.04
        dac_rect mcon  $m-0.085 $y1+0.2  $m+0.085 $y2-0.2
        dac_rect m1    $m-0.115 $y1+0.14 $m+0.115 $y2-0.14
    }
}

# Kit device in a cell of its own, placed by its centre
proc dac_device {cell device params} {
    load $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
}
proc dac_place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [format %.3fum [expr $x]] [format %.3fum [expr $y]]
}

# Devices
dac_device thr_dac_cs_half sky130_fd_pr__nfet_01v8        {w 0.42 l 8 nf 2 m 31 poverlap 1 guard 0 viagate 0}
dac_device thr_dac_cs_band sky130_fd_pr__nfet_01v8        {w 0.42 l 8 nf 2 m 2 guard 0 viagate 0}
dac_device thr_dac_cs_edge sky130_fd_pr__nfet_01v8        {w 0.42 l 8 nf 2 m 1 guard 0 viagate 0}
dac_device thr_dac_cs_side sky130_fd_pr__nfet_01v8        {w 0.42 l 8 nf 1 m 69 poverlap 1 guard 0 viagate 0}
foreach n {64 32 16 8 4 2 1} {
    dac_device thr_dac_sw$n sky130_fd_pr__nfet_01v8 [list w 0.42 l 0.15 nf $n guard 0 viagate 0]
}
dac_device thr_dac_inv_n   sky130_fd_pr__nfet_01v8        {w 0.42 l 0.15 guard 0 viagate 0}
dac_device thr_dac_inv_p   sky130_fd_pr__pfet_01v8        {w 0.42 l 0.15 guard 0 viagate 0}
dac_device thr_dac_rt      sky130_fd_pr__res_high_po_1p41 {w 1.0 l 34 guard 0}
dac_device thr_dac_cdec    sky130_fd_pr__cap_mim_m3_1     {w 30 l 30 nx 2 ny 4}

load thr_dac_core

# Floor plan: the decap's 2 x 4 MIM array sets the outline, and everything
# else sits under it in li, met1 and met2
set dac(w)      64.92          ;# cell width
set dac(xc)     32.46          ;# array centre
set dac(yc)     69.34
set dac(xa)     23.36          ;# centres of blocks A and B
set dac(xb)     41.56
set dac(vss)    1.1            ;# met2 verticals at the sides
set dac(vddq)   1.9
set dac(out)    61.9
set dac(rail)   103.3          ;# vss rail above the array
set dac(top)    127.9

dac_place thr_dac_cdec $dac(xc) 63.2

# ------------------------------------------------------------------------------
# Current-source array
# ------------------------------------------------------------------------------

# Two blocks of nf = 2 tiles, a unit left and right of a shared source, give
# four unit columns of 64 rows. Rows 0-30 and 33-63 are 31-tile arrays with
# shared gate contacts; rows 31-32 are separate tiles, so that the spare unit
# beside the LSB can take its gate from vss. Dummy rows above and below and
# dummy columns at the sides give every unit the same surroundings, and tap
# columns in the three gaps hold latch-up distance.
set xa $dac(xa)
set xb $dac(xb)
set xc $dac(xc)
set yc $dac(yc)
set rowy {}
for {set r 0} {$r < 64} {incr r} {
    lappend rowy [expr {$r <= 30 ? $yc - 31.365 + 0.97 * $r :
                        $r == 31 ? $yc - 0.755 :
                        $r == 32 ? $yc + 0.755 : $yc + 2.265 + 0.97 * ($r - 33)}]
}
foreach x [list $xa $xb] {
    dac_place thr_dac_cs_half $x $yc-16.815
    dac_place thr_dac_cs_half $x $yc+16.815
    dac_place thr_dac_cs_band $x $yc
    dac_place thr_dac_cs_edge $x $yc-32.875
    dac_place thr_dac_cs_edge $x $yc+32.875
}
set xside [list [expr {$xa - 14.055}] [expr {$xb + 14.055}]]
foreach x $xside { dac_place thr_dac_cs_side $x $yc }

# Bit of the unit in (row, column), columns 0-3 being the units left and right
# of blocks A and B, or -1 for the spare. Slots mirrored through the array
# centre carry the same bit, so every bit's centroid is the centre and linear
# gradients cancel. Counting rows out from the centre, the rows are dealt out
# by the trailing zeros of their index (7 6 7 5 7 6 7 4 ...): each bit takes
# whole rows spread over the height, and so all four columns equally. Bits 2,
# 1 and 0 share the two centre rows, the LSB beside the centre and the spare
# opposite it.
proc dac_bit {row column} {
    if {$row >= 32} {
        if {$row == 32 && $column == 2} { return -1 }
        set row    [expr {63 - $row}]
        set column [expr {3 - $column}]
    }
    set j [expr {31 - $row + 32 * [lindex {2 0 1 3} $column]}]
    if {$j == 0} { return 0 }
    for {set bit 7} {$j % 2 == 0} {incr bit -1} { set j [expr {$j / 2}] }
    return $bit
}

# nbias: each gate contact row strapped in li to met1 collectors either side
# of the middle tap column
set grows {}
foreach y0 [list [expr {$yc - 31.85}] [expr {$yc + 1.78}]] {
    for {set i 0} {$i <= 31} {incr i} { lappend grows [expr {$y0 + 0.97 * $i}] }
}
set yspare [lindex $rowy 32]
foreach y [list [lindex $rowy 31] $yspare] { lappend grows [expr {$y - 0.485}] [expr {$y + 0.485}] }
foreach y $grows {
    dac_rect li $xa-8.145 $y-0.085 $xc-0.315 $y+0.085
    dac_via mcon $xc-0.4 $y v
    if {abs($y - $yspare) > 0.6} {
        dac_rect li $xc+0.315 $y-0.085 $xb+8.145 $y+0.085
        dac_via mcon $xc+0.4 $y v
    }
}
set ynbias [expr {$yc - 32.35}]
foreach dx {-0.4 0.4} {
    dac_rect m1 $xc+$dx-0.115 $ynbias-0.13 $xc+$dx+0.115 $yc+31.995
}
dac_rect m1 $xc-0.515 $ynbias-0.13 $xc+0.515 $ynbias+0.13
dac_via via1 $xc $ynbias

# Spare unit with gate and drain on vss. Its neighbour across the source takes
# nbias through an li jumper from the row below.
foreach dy {-0.485 0.485} {
    dac_via mcon $xb-0.4 $yspare+$dy
    dac_rect m1 $xb-0.545 $yspare+$dy-0.115 $xb+0.115 $yspare+$dy+0.115
}
dac_rect m1 $xb-8.405 $yspare-0.13 $xb+0.115 $yspare+0.13
dac_rect li $xb+3.915 $yc-0.355 $xb+4.085 $yc+0.355

# vss: shared sources, dummy rows and dummy columns
set ylo [expr {$yc - 34.44}]
set yhi [expr {$yc + 34.44}]
foreach x [list $xa $xb] {
    dac_rect m1 $x-0.115 $ylo $x+0.115 $dac(rail)
    foreach y [list [expr {$yc - 32.875}] [expr {$yc + 32.875}]] {
        dac_rect m1 $x-8.405 $y-0.13 $x+8.405 $y+0.13
        foreach dy {-0.485 0.485} {
            dac_rect li $x-8.145 $y+$dy-0.085 $x+8.145 $y+$dy+0.085
            dac_via mcon $x $y+$dy v
        }
    }
}
foreach x $xside {
    dac_rect m1 $x-4.26 $ylo $x-4.03 $dac(rail)
    dac_rect m1 $x+4.03 $ylo $x+4.26 $dac(rail)
    for {set i 0} {$i <= 69} {incr i} {
        set y [expr {$yc - 33.465 + 0.97 * $i}]
        dac_rect li $x-4.0 $y-0.085 $x+4.23 $y+0.085
        dac_via mcon $x+4.145 $y v
    }
}

# Substrate ring and tap columns, the middle one in li only under the nbias
# collectors
dac_tap psc 4.1    $ylo 4.51        $yhi
dac_tap psc 60.405 $ylo 60.815      $yhi
dac_tap psc 4.1    $ylo 60.815      $ylo+0.41
dac_tap psc 4.1    $yhi-0.41 60.815 $yhi
foreach x [list [expr {$xa - 9.1}] [expr {$xb + 9.1}]] {
    dac_tap psc $x-0.205 $ylo $x+0.205 $yhi
}
dac_rect psd $xc-0.205 $ylo      $xc+0.205 $yhi
dac_rect psc $xc-0.085 $ylo+0.12 $xc+0.085 $yhi-0.12
dac_rect li  $xc-0.085 $ylo      $xc+0.085 $yhi

# Each drain runs in met1 to its column's met2 track for the unit's bit, bit 7
# nearest the drain, and the tracks run down to one met1 bus per bit
set xdrain [list [expr {$xa - 8.29}] [expr {$xa + 8.29}] [expr {$xb - 8.29}] [expr {$xb + 8.29}]]
for {set k 0} {$k < 8} {incr k} {
    set ybus($k) [expr {30.8 + 0.5 * $k}]
    set t [expr {0.4 * (7 - $k)}]
    set xtrack(0,$k) [expr {$xa - 7.7 + $t}]
    set xtrack(1,$k) [expr {$xa + 7.7 - $t}]
    set xtrack(2,$k) [expr {$xb - 7.7 + $t}]
    set xtrack(3,$k) [expr {$xb + 7.7 - $t}]
}
array set ttop {}
array set dtaps {}
for {set r 0} {$r < 64} {incr r} {
    set y [lindex $rowy $r]
    for {set c 0} {$c < 4} {incr c} {
        set k [dac_bit $r $c]
        if {$k < 0} { continue }
        set xd [lindex $xdrain $c]
        set xt $xtrack($c,$k)
        dac_rect m1 [expr {min($xd - 0.115, $xt - 0.18)}] $y-0.13 [expr {max($xd + 0.115, $xt + 0.18)}] $y+0.13
        dac_via via1 $xt $y
        set ttop($c,$k) $y
    }
}
foreach key [array names ttop] {
    lassign [split $key ,] c k
    dac_rect m2 $xtrack($key)-0.13 $ybus($k)-0.18 $xtrack($key)+0.13 $ttop($key)+0.18
    dac_via via1 $xtrack($key) $ybus($k)
    lappend dtaps($k) $xtrack($key)
}

# ------------------------------------------------------------------------------
# Steering switches
# ------------------------------------------------------------------------------

# One bit's slice: xs (to out) over xsd (to vddq), equal fingers, their d
# contacts facing across a channel that holds the d bar. Both gates leave at
# the left end. Returns {x_g x_ba first_d last_d right_end}.
proc dac_slice {n x0 yxs yxsd yout yvq} {
    set p  [expr {$n == 1 ? 0.44 : 0.48}]
    set xn [expr {$x0 + $p * $n}]
    set xg [expr {$x0 - 1.45}]
    set xba [expr {$x0 - 0.95}]
    dac_place thr_dac_sw$n $x0+$p*$n/2.0 $yxs
    dac_place thr_dac_sw$n $x0+$p*$n/2.0 $yxsd

    # gates in li rows over both contact sides, joined at the left end
    foreach y [list $yxs $yxsd] xv [list $xg $xba] {
        foreach dy {-0.485 0.485} {
            dac_rect li $x0-0.55 $y+$dy-0.085 $xn-$p/2.0+0.165 $y+$dy+0.085
        }
        dac_rect li $x0-0.55 $y-0.57 $x0-0.38 $y+0.57
        dac_via mcon $x0-0.465 $y
        dac_rect m1 $xv-0.18 $y-0.13 $x0-0.32 $y+0.13
        dac_via via1 $xv $y
    }

    # out and vddq contacts to their buses, d contacts across the channel
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$x0 + $p * $j}]
        if {$j % 2 == 0} {
            dac_rect m1 $x-0.115 [expr {min($yxs, $yout)}]  $x+0.115 [expr {max($yxs, $yout)}]
            dac_rect m1 $x-0.115 [expr {min($yxsd, $yvq)}]  $x+0.115 [expr {max($yxsd, $yvq)}]
        } else {
            dac_rect m1 $x-0.115 [expr {min($yxs, $yxsd)}] $x+0.115 [expr {max($yxs, $yxsd)}]
            set xlast $x
        }
    }
    set ych [expr {($yxs + $yxsd) / 2.0}]
    dac_rect m1 $x0+$p-0.115 $ych-0.13 $xlast+0.115 $ych+0.13
    return [list $xg $xba [expr {$x0 + $p}] $xlast $xn]
}

# Three rows of slices; the middle row is mirrored so that the rows share
# their out and vddq buses. Slices start where no gate line of another row
# runs.
set dac(yout)   {29.9 22.1}
set dac(yvddq)  {26.0 18.2}
# rows: y of xs, xsd, out bus, vddq bus; slices: bit, fingers, first contact
set rows {
    {28.95 26.95 29.9 26.0 {{7 64  5.0 } {5 32 37.72}}}
    {23.05 25.05 22.1 26.0 {{7 64  5.0 } {4 16 38.72} {3 8 48.4 }}}
    {21.15 19.15 22.1 18.2 {{6 64  6.0 } {2 4  39.72} {1 2 43.64} {0 1 49.5}}}
}
array set gline {}
set ends   {}
set placed {}
foreach row $rows {
    lassign $row yxs yxsd yout yvq slices
    foreach s $slices {
        lassign $s k n x0
        lassign [dac_slice $n $x0 $yxs $yxsd $yout $yvq] xg xba xfirst xlast xn
        lappend ends $x0 $xn
        lappend gline(g$k)  [list $xg $yxs]
        lappend gline(ba$k) [list $xba $yxsd]
        lappend placed [list $k $xfirst $xlast [expr {($yxs + $yxsd) / 2.0}]]
    }
}

# Each d bar rises in met2 to its bus at the first place that clears every
# other vertical, the shortest bars choosing first
set used [list $xc $dac(out) $dac(vddq) $dac(vss)]
foreach k [array names dtaps] { lappend used {*}$dtaps($k) }
foreach net [array names gline] {
    foreach end $gline($net) { lappend used [lindex $end 0] }
}
set placed [lsort -command {apply {{a b} {
    expr {[lindex $a 2] - [lindex $a 1] < [lindex $b 2] - [lindex $b 1] ? -1 : 1}}}} $placed]
foreach slice $placed {
    lassign $slice k xfirst xlast ych
    set xd ""
    for {set x $xlast} {$x >= $xfirst - 0.001} {set x [expr {$x - 0.24}]} {
        if {[lsearch [lmap u $used {expr {abs($u - $x) < 0.4}}] 1] < 0} { set xd $x; break }
    }
    if {$xd eq ""} { error "thr_dac_core: no room for the d$k line" }
    lappend used $xd
    lappend dtaps($k) $xd
    dac_via via1 $xd $ych
    dac_rect m2 $xd-0.13 $ych $xd+0.13 $ybus($k)+0.18
    dac_via via1 $xd $ybus($k)
}
foreach k [array names dtaps] {
    set xs [lsort -real $dtaps($k)]
    dac_rect m1 [lindex $xs 0]-0.18 $ybus($k)-0.13 [lindex $xs end]+0.18 $ybus($k)+0.13
}

# Buses, the lower vddq bus being the vddq rail
set xlo [expr {[tcl::mathfunc::min {*}$ends] - 0.2}]
set xhi [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]
foreach y $dac(yout) {
    dac_rect m1 $xlo $y-0.25 $dac(out)+0.18 $y+0.25
    dac_via via1 $dac(out) $y
}
dac_rect m1 $dac(vddq)-0.18 25.75 $xhi 26.25
dac_rect m1 0 17.95 $dac(w) 18.45
foreach y $dac(yvddq) { dac_via via1 $dac(vddq) $y }
dac_tap psc 0.3 17.0 $dac(w)-0.3 17.41
dac_via via1 $dac(vss) 17.205

# ------------------------------------------------------------------------------
# Bit buffers
# ------------------------------------------------------------------------------

set dac(yn)     2.5            ;# nMOS row
set dac(yin)    4.0            ;# input strap
set dac(yo)     4.9            ;# output via
set dac(yp)     5.5            ;# pMOS row

dac_rect m1 0 0.9 $dac(w) 1.5
dac_tap psc 0.3 1.0 $dac(w)-0.3 1.4
dac_rect nwell 4.8 3.9 31.0 7.6
dac_rect m1 0 6.6 $dac(w) 7.2
dac_tap nsc 5.1 6.7 30.7 7.1

proc dac_inverter {x input} {
    global dac
    dac_place thr_dac_inv_n $x $dac(yn)
    dac_place thr_dac_inv_p $x $dac(yp)
    dac_rect li $x-0.085 $dac(yn)+0.4    $x+0.085 $dac(yp)-0.445
    dac_rect li $x-0.6   $dac(yin)-0.085 $x-0.085 $dac(yin)+0.085
    dac_via mcon $x-0.515 $dac(yin)
    if {$input} { dac_via via1 $x-0.515 $dac(yin) }
    dac_rect m1 $x+0.09  $dac(yn)-0.21 $x+0.35  $dac(yp)+0.21
    dac_rect m1 $x-0.335 1.2           $x-0.105 $dac(yn)
    dac_rect m1 $x-0.335 $dac(yp)      $x-0.105 6.9
}

# b_k to ba_k in the left inverter, ba_k to g_k in the right one
for {set k 0} {$k < 8} {incr k} {
    set x1 [expr {6.0 + 3.2 * $k}]
    set x2 [expr {$x1 + 1.6}]
    dac_inverter $x1 1
    dac_inverter $x2 0
    set pin(b$k) [expr {$x1 - 0.515}]
    dac_rect m2 $pin(b$k)-0.13 0 $pin(b$k)+0.13 $dac(yin)
    dac_rect m1 $x1+0.09 $dac(yin)-0.13 $x2-0.335 $dac(yin)+0.13
    dac_via via1 $x1+0.22 $dac(yo) v
    dac_via via1 $x2+0.22 $dac(yo) v
    lappend gline(ba$k) [list [expr {$x1 + 0.22}] $dac(yo)]
    lappend gline(g$k)  [list [expr {$x2 + 0.22}] $dac(yo)]
}

# Gate channel: a met1 track per gate net between buffers and switches
set m 0
foreach k {0 1 2 3 4 5 6 7} {
    foreach net [list ba$k g$k] {
        set y [expr {8.3 + 0.5 * $m}]
        set ytrack($net) $y
        set xs {}
        foreach end $gline($net) {
            lassign $end x y0
            dac_rect m2 $x-0.13 [expr {min($y0, $y)}] $x+0.13 [expr {max($y0, $y)}]
            dac_via via1 $x $y
            lappend xs $x
        }
        set xs [lsort -real $xs]
        dac_rect m1 [lindex $xs 0]-0.18 $y-0.13 [lindex $xs end]+0.18 $y+0.13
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

# Contact heads of the l = 34 bodies, out at the right and vddq at the left
dac_rect m1 $xr+16.945 $yr2-0.45 $xr+19.05  $yr1+0.45
dac_rect m1 $xr+16.945 $yr1-0.13 $dac(out)+0.18 $yr1+0.13
dac_via via1 $dac(out) $yr1
dac_rect m1 $xr-19.05  $yr2-0.45 $xr-16.945 $yr1+0.45
dac_rect m1 $dac(vddq)-0.18 $yr1-0.13 $xr-16.945 $yr1+0.13
dac_via via1 $dac(vddq) $yr1

# Side verticals, nbias and the vss rail above the array
dac_rect m2 $dac(vss)-0.13 1.2 $dac(vss)+0.13 $dac(rail)+0.45
dac_via via1 $dac(vss) 1.2
dac_via via1 $dac(vss) $dac(rail)+0.45
dac_rect m1 0 $dac(rail) $dac(w) $dac(rail)+0.9
dac_rect m2 $dac(vddq)-0.13 18.2 $dac(vddq)+0.13 $yr1
dac_rect m2 $dac(out)-0.13 22.1 $dac(out)+0.13 $dac(top)
dac_rect m2 $xc-0.13 0 $xc+0.13 $ynbias

# Decap: the bottom plates are joined across the gap between the MIM columns
# and tied to vddq there, as via2 may not stand under a cap. The top plates
# are joined by a met4 bar above the MIMs and taken to out.
foreach y {25.0 47.4 79.0 116.0} {
    dac_rect m3 31.8 $y-1.0 33.1 $y+1.0
}
dac_rect m1 $xr-19.05 115.87 $xc+0.18   116.13
dac_rect m1 $xr-19.05 115.87 $xr-16.945 $yr2
dac_via via1 $xc 116.0
dac_via via2 $xc 116.0
dac_rect m4 0.395  126.3 30.005 $dac(top)
dac_rect m4 33.455 126.3 63.065 $dac(top)
dac_rect m4 0.395  126.7 63.065 $dac(top)
dac_rect m3 61.55  127.0 63.0   $dac(top)
dac_via via2 $dac(out) 127.45
dac_via via3 62.6 127.45

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc dac_label {name layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum [expr $v]}]
    label $name c $layer
}
dac_label out   m2 $dac(out)-0.13 $dac(top)-0.4 $dac(out)+0.13 $dac(top)
dac_label nbias m2 $xc-0.13 0 $xc+0.13 0.4
for {set k 0} {$k < 8} {incr k} {
    dac_label b$k m2 $pin(b$k)-0.13 0 $pin(b$k)+0.13 0.4
}
foreach net {g5 g6 g7 ba5 ba6 ba7} {
    set x [tcl::mathfunc::min {*}[lmap end $gline($net) {lindex $end 0}]]
    dac_rect m1 $x-0.5 $ytrack($net)-0.13 $x $ytrack($net)+0.13
    dac_label $net m1 $x-0.45 $ytrack($net)-0.1 $x-0.35 $ytrack($net)+0.1
}
dac_label vss  m1 0 0.9   1.0 1.5
dac_label vdd  m1 0 6.6   1.0 7.2
dac_label vddq m1 0 17.95 1.0 18.45

# Save with the leaf cells under build/mag
file mkdir build/mag
set dac_cells [lsearch -all -inline [cellname list allcells] thr_dac_*]
foreach cell $dac_cells { cellname filepath $cell build/mag }
writeall force {*}$dac_cells
gds write $out_dir/thr_dac_core.gds

# ---- end of threshold DAC ----

# ------------------------------------------------------------------------------
# Slicer (cells cal_mux_core, strongarm_core, sr_latch_core)
# ------------------------------------------------------------------------------

# Coordinates are um, snapped to the 5 nm grid. Every device is a kit
# generator drawn at the origin of a scratch cell, placed and flattened in
# place, so each leaf holds only its own paint.

proc sa_g {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc sa_box {x1 y1 x2 y2} {
    set xa [sa_g [expr {min($x1, $x2)}]]
    set xb [sa_g [expr {max($x1, $x2)}]]
    set ya [sa_g [expr {min($y1, $y2)}]]
    set yb [sa_g [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc sa_rect {layer x1 y1 x2 y2} {
    sa_box $x1 $y1 $x2 $y2
    paint $layer
}

# wire of width w between two points on one axis
proc sa_wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        sa_rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        sa_rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

# contacts and vias through the kit's own procedures
proc sa_mcon {x y} {
    sa_rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw vert
}

proc sa_via1 {x y} {
    sa_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
    sa_rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc sa_via2 {x y} {
    sa_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
    sa_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc sa_via3 {x y} {
    sa_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
    sa_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# stack from met1 up to met3
proc sa_via12 {x y} {
    sa_via1 $x $y
    sa_via2 $x $y
}

# port label on a rectangle of the given metal
proc sa_pin {name layer x1 y1 x2 y2} {
    sa_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# substrate (p) or well (n) tap strip under a met1 rail
proc sa_tap {kind x1 x2 yc} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    sa_rect $diff $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
    sa_rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    sa_rect li $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
    sa_rect mcon [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    sa_rect m1 $x1 [expr {$yc - 0.24}] $x2 [expr {$yc + 0.24}]
}

# One transistor from the kit's generator, centred at (x, y), gate contacts
# at both ends of every finger and no guard ring. Returns its geometry: the
# source/drain contact columns xs (even index is the generator's drain), the
# diffusion edges and the gate-head rows.
proc sa_fet {cell model w l nf x y} {
    set params [dict merge [sky130::${model}_defaults] [list \
        w $w l $l nf $nf guard 0 min_allc 0 topc 1 botc 1 viagate 0]]
    load sa_scratch -silent
    box values 0 0 0 0
    sky130::${model}_draw $params
    load $cell -silent
    sa_box $x $y $x $y
    set use [getcell sa_scratch child 0 0]
    flatten -doinplace $use
    cellname delete sa_scratch

    # the generator widens the finger pitch of gates under 0.19 um
    set pitch [expr {($nf > 1 ? max($l, 0.19) : $l) + 0.29}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set reach [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    return [dict create xs $xs pitch $pitch nf $nf \
        bot [expr {$y - $w / 2.0}] top [expr {$y + $w / 2.0}] \
        hbot [expr {$y - $w / 2.0 - $reach}] htop [expr {$y + $w / 2.0 + $reach}]]
}

# Join the gate heads of a row (top or bottom) in poly and li, and take the
# gate out to a met1 pad at x. Returns nothing; the pad is at (x, head row).
proc sa_gate {dev side x} {
    set xs [dict get $dev xs]
    set p  [dict get $dev pitch]
    set yh [dict get $dev [expr {$side eq "top" ? "htop" : "hbot"}]]
    set x1 [expr {[lindex $xs 0] + $p / 2.0 - 0.165}]
    set x2 [expr {[lindex $xs end] - $p / 2.0 + 0.165}]
    sa_rect poly $x1 [expr {$yh - 0.165}] $x2 [expr {$yh + 0.165}]
    sa_rect li [expr {min($x1, $x - 0.085)}] [expr {$yh - 0.085}] \
        [expr {max($x2, $x + 0.085)}] [expr {$yh + 0.085}]
    sa_mcon $x $yh
}

# Both gate-head rows joined, for fingers whose heads would otherwise sit
# closer than the poly spacing.
proc sa_gates {dev side x} {
    set other [expr {$side eq "top" ? "bot" : "top"}]
    set xs [dict get $dev xs]
    set p  [dict get $dev pitch]
    if {[dict get $dev nf] > 1} {
        set yh [dict get $dev [expr {$other eq "top" ? "htop" : "hbot"}]]
        set x1 [expr {[lindex $xs 0] + $p / 2.0 - 0.165}]
        set x2 [expr {[lindex $xs end] - $p / 2.0 + 0.165}]
        sa_rect poly $x1 [expr {$yh - 0.165}] $x2 [expr {$yh + 0.165}]
        sa_rect li $x1 [expr {$yh - 0.085}] $x2 [expr {$yh + 0.085}]
    }
    sa_gate $dev $side $x
}

# Extend the met1 strips of the listed contact columns to a bar centred at
# y, and draw the bar from x1 to x2 (the strips' own span if empty).
proc sa_bar {dev cols y {x1 ""} {x2 ""}} {
    set xs [dict get $dev xs]
    set lo 1e9
    set hi -1e9
    foreach i $cols {
        set xc [lindex $xs $i]
        set lo [expr {min($lo, $xc - 0.115)}]
        set hi [expr {max($hi, $xc + 0.115)}]
        if {$y > [dict get $dev top]} {
            sa_rect m1 [expr {$xc - 0.115}] [dict get $dev top] [expr {$xc + 0.115}] [expr {$y + 0.15}]
        } else {
            sa_rect m1 [expr {$xc - 0.115}] [expr {$y - 0.15}] [expr {$xc + 0.115}] [dict get $dev bot]
        }
    }
    if {$x1 ne ""} {set lo [expr {min($lo, $x1)}]}
    if {$x2 ne ""} {set hi [expr {max($hi, $x2)}]}
    sa_rect m1 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
}

# ---- cal_mux_core --------------------------------------------------------------

# Pad path in the left column, VCAL path in the right, NMOS below PMOS. The
# output bar runs between the rows and leaves on met3, so it crosses none of
# the select lines. cal_en wraps over the top and cal_en_b under the bottom,
# one nested inside the other, so the two never cross.

proc sa_cal_mux {} {
    set c cal_mux_core
    load $c -silent

    #                 x of column
    set xa   0.40    ;# cal_en, west
    set xb   0.90    ;# cal_en_b, west
    set xgw  1.45    ;# west gate pads
    set xp   1.85    ;# pad
    set xl   2.73    ;# pad-path devices
    set xr   4.73    ;# vcal-path devices
    set xv   5.61    ;# vcal
    set xge  6.01    ;# east gate pads
    set xc   6.56    ;# cal_en_b, east
    set xd   7.06    ;# cal_en, east
    set wid  7.46

    #                 y of row
    set yn   1.70    ;# NMOS centre
    set yp   5.40    ;# PMOS centre
    set ynb  0.85    ;# NMOS source bar
    set yo   3.05    ;# output bar
    set ypb  7.75    ;# PMOS source bar
    set ylo  0.30    ;# cal_en_b
    set yhi  8.35    ;# cal_en
    set hgt  8.80

    # rails, taps and well
    sa_tap p 0 $wid 0.24
    sa_tap n 0.2 [expr {$wid - 0.2}] 8.34
    sa_rect m1 0 8.10 $wid 8.58
    sa_rect nwell 0 2.7 $wid $hgt

    # devices
    set padn [sa_fet $c sky130_fd_pr__nfet_01v8 1 0.15 2 $xl $yn]
    set caln [sa_fet $c sky130_fd_pr__nfet_01v8 1 0.15 2 $xr $yn]
    set padp [sa_fet $c sky130_fd_pr__pfet_01v8 4 0.15 2 $xl $yp]
    set calp [sa_fet $c sky130_fd_pr__pfet_01v8 4 0.15 2 $xr $yp]

    # output: outer columns of all four
    foreach dev [list $padn $caln $padp $calp] {
        sa_bar $dev {0 2} $yo
    }
    sa_rect m1 [expr {$xl + 0.48}] [expr {$yo - 0.15}] [expr {$xr - 0.48}] [expr {$yo + 0.15}]
    set xo [expr {($xl + $xr) / 2.0}]
    sa_via12 $xo $yo
    sa_wire m3 0.3 $xo $yo $wid $yo
    sa_pin out m3 [expr {$wid - 0.3}] [expr {$yo - 0.15}] $wid [expr {$yo + 0.15}]

    # pad and vcal: middle columns, joined by met1 verticals at the sides
    sa_bar $padn {1} $ynb $xp
    sa_bar $padp {1} $ypb $xp
    sa_wire m1 0.23 $xp [expr {$ynb - 0.15}] $xp [expr {$ypb + 0.15}]
    sa_bar $caln {1} $ynb "" $xv
    sa_bar $calp {1} $ypb "" $xv
    sa_wire m1 0.23 $xv [expr {$ynb - 0.15}] $xv [expr {$ypb + 0.15}]
    sa_pin pad  m1 [expr {$xp - 0.115}] 6.0 [expr {$xp + 0.115}] 6.5
    sa_pin vcal m1 [expr {$xv - 0.115}] 6.0 [expr {$xv + 0.115}] 6.5

    # gates
    sa_gates $padn top $xgw
    sa_gates $padp bot $xgw
    sa_gates $caln top $xge
    sa_gates $calp bot $xge
    set yhn [dict get $padn htop]
    set yhp [dict get $padp hbot]

    # cal_en: PMOS of the pad path, NMOS of the vcal path, over the top
    sa_wire m1 0.26 $xa $yhp $xgw $yhp
    sa_via1 $xa $yhp
    sa_wire m1 0.26 $xge $yhn $xd $yhn
    sa_via1 $xd $yhn
    sa_wire m2 0.3 $xa $yhp $xa $yhi
    sa_wire m2 0.3 $xd $yhn $xd $yhi
    sa_wire m2 0.3 [expr {$xa - 0.15}] $yhi [expr {$xd + 0.15}] $yhi
    sa_pin cal_en m2 [expr {$xa - 0.15}] [expr {$yhi - 0.15}] [expr {$xa + 0.5}] [expr {$yhi + 0.15}]

    # cal_en_b: NMOS of the pad path, PMOS of the vcal path, under the bottom
    sa_wire m1 0.26 $xb $yhn $xgw $yhn
    sa_via1 $xb $yhn
    sa_wire m1 0.26 $xge $yhp $xc $yhp
    sa_via1 $xc $yhp
    sa_wire m2 0.3 $xb $ylo $xb $yhn
    sa_wire m2 0.3 $xc $ylo $xc $yhp
    sa_wire m2 0.3 [expr {$xb - 0.15}] $ylo [expr {$xc + 0.15}] $ylo
    sa_pin cal_en_b m2 [expr {$xb - 0.15}] [expr {$ylo - 0.15}] [expr {$xb + 0.5}] [expr {$ylo + 0.15}]

    # met3 landings for the pair, the select lines outside the pad and vcal
    # ones, so that a met3 strap from pad to vcal passes between them
    sa_via12 $xp $ypb
    sa_via12 $xv $ypb
    sa_via2  1.00 $yhi
    sa_via2  6.45 $ylo

    sa_pin vss m1 0 0 0.5 0.48
    sa_pin vdd m1 0 8.10 0.5 8.58
}

sa_cal_mux
load cal_mux_core -silent
gds write $out_dir/cal_mux_core.gds

# ---- strongarm_core ------------------------------------------------------------

# Rows from the bottom: tail, input pair, low-Vt cross pair, PMOS. The input
# pair is A B B A in two-finger segments (A = xinp, B = xinn) with a shorted
# dummy at each end, so both devices share one centroid and every segment sees
# the same neighbours. Above the pair the two sides are mirror images about
# the cell's centre line, apart from the two met2 crossovers of the
# cross-coupled gates. clk comes down that line on met4, so the left and
# right precharge gates sit at equal distances from the pin.

proc sa_strongarm {} {
    set c strongarm_core
    load $c -silent

    set wid  11.40
    set hgt  18.10
    set x0   [expr {$wid / 2.0}]

    #                     x from the centre
    set dseg  1.78   ;# segment pitch across a gate pad
    set dpair 1.54   ;# segment pitch without one
    set dlat  1.50   ;# cross pairs
    set drn   3.05   ;# outn and outp precharge
    set drd   4.81   ;# dn and dp precharge

    #                     y of row
    set ytail 2.30   ;# tail centre
    set yclk  4.125  ;# tail gate contact
    set ytb   4.60   ;# tail bar
    set ypair 6.45   ;# input pair centre, inp bus
    set ydp   8.70   ;# dp bar
    set ydn   9.20   ;# dn bar
    set ysrc  9.75   ;# cross-pair sources
    set ylat  11.35  ;# cross-pair centre
    set yc1   13.30  ;# outn to the right gates
    set yc2   13.85  ;# outp to the left gates
    set yob   14.35  ;# precharge drains
    set ypb   15.15  ;# PMOS diffusion bottom
    set yck   17.64  ;# clk to the precharge gates

    # rails, taps and well
    sa_tap p 0 $wid 0.24
    sa_tap n 0.2 [expr {$wid - 0.2}] 17.64
    sa_rect m1 0 17.40 $wid 17.88
    sa_rect nwell 0 14.35 $wid $hgt
    sa_pin vss m1 0 0 0.5 0.48
    sa_pin vdd m1 0 17.40 0.5 17.88

    # tail, sources on the rail, drains up to the tail bar
    set tail [sa_fet $c sky130_fd_pr__nfet_01v8 2.5 0.15 4 $x0 $ytail]
    foreach i {0 2 4} {
        set xs [lindex [dict get $tail xs] $i]
        sa_rect m1 [expr {$xs - 0.115}] 0.24 [expr {$xs + 0.115}] [dict get $tail bot]
    }
    sa_bar $tail {1 3} $ytb
    set xs [dict get $tail xs]
    set p  [dict get $tail pitch]
    foreach row {htop hbot} {
        set yh [dict get $tail $row]
        sa_rect poly [expr {[lindex $xs 0] + $p / 2 - 0.165}] [expr {$yh - 0.165}] \
            [expr {[lindex $xs end] - $p / 2 + 0.165}] [expr {$yh + 0.165}]
        sa_rect li [expr {[lindex $xs 0] + $p / 2 - 0.165}] [expr {$yh - 0.085}] \
            [expr {[lindex $xs end] - $p / 2 + 0.165}] [expr {$yh + 0.085}]
    }
    sa_rect li [expr {$x0 - 0.085}] [dict get $tail htop] [expr {$x0 + 0.085}] $yclk
    sa_mcon $x0 $yclk
    sa_via12 $x0 $yclk
    sa_via3 $x0 $yclk
    sa_pin tail m1 [expr {$x0 - 2.0}] [expr {$ytb - 0.15}] [expr {$x0 - 1.5}] [expr {$ytb + 0.15}]

    # input pair: dummy A B B A dummy
    set segs {}
    foreach {name dx} [list d1 [expr {-$dseg / 2 - $dpair - $dseg}] \
                            a1 [expr {-$dseg / 2 - $dpair}] \
                            b2 [expr {-$dseg / 2}] \
                            b3 [expr {$dseg / 2}] \
                            a4 [expr {$dseg / 2 + $dpair}] \
                            d6 [expr {$dseg / 2 + $dpair + $dseg}]] {
        dict set segs $name [sa_fet $c sky130_fd_pr__nfet_01v8 3 0.2 2 [expr {$x0 + $dx}] $ypair]
    }

    # dummies: every terminal on vss
    foreach name {d1 d6} side {-1 1} {
        set dev [dict get $segs $name]
        set xs  [dict get $dev xs]
        set xo  [lindex $xs [expr {$side < 0 ? 0 : 2}]]
        set xg  [expr {$xo + $side * 0.40}]
        sa_gates $dev bot $xg
        sa_wire m1 0.26 $xg [dict get $dev hbot] $xo [dict get $dev hbot]
        foreach xs [dict get $dev xs] {
            sa_rect m1 [expr {$xs - 0.115}] 0.24 [expr {$xs + 0.115}] [dict get $dev bot]
        }
    }

    # sources to the tail bar, drains up to the dn and dp bars
    foreach name {a1 b2 b3 a4} {
        sa_bar [dict get $segs $name] {0 2} $ytb
    }
    sa_rect m1 [expr {$x0 - $dseg / 2 - $dpair - 0.605}] [expr {$ytb - 0.15}] \
        [expr {$x0 + $dseg / 2 + $dpair + 0.605}] [expr {$ytb + 0.15}]
    sa_bar [dict get $segs a1] {1} $ydn
    sa_bar [dict get $segs a4] {1} $ydn [expr {$x0 - $dseg / 2 - $dpair}]
    sa_bar [dict get $segs b2] {1} $ydp [expr {$x0 - $dlat}]
    sa_bar [dict get $segs b3] {1} $ydp [expr {$x0 - $dlat}] [expr {$x0 + $dlat}]
    sa_pin dn m1 [expr {$x0 - 2.5}] [expr {$ydn - 0.15}] [expr {$x0 - 2.0}] [expr {$ydn + 0.15}]
    sa_pin dp m1 [expr {$x0 - 0.3}] [expr {$ydp - 0.15}] [expr {$x0 + 0.3}] [expr {$ydp + 0.15}]

    # gates: inp on the outer segments, inn on the inner two
    set xa1 [expr {[lindex [dict get [dict get $segs a1] xs] 0] - 0.40}]
    set xa4 [expr {[lindex [dict get [dict get $segs a4] xs] 2] + 0.40}]
    set yg  [dict get [dict get $segs a1] htop]
    sa_gates [dict get $segs a1] top $xa1
    sa_gates [dict get $segs a4] top $xa4
    sa_gates [dict get $segs b2] top $x0
    sa_gates [dict get $segs b3] top $x0
    sa_via12 $xa1 $yg
    sa_via1 $xa4 $yg
    set yip [expr {$ypair - 0.45}]
    set yin [expr {$ypair + 0.45}]
    sa_wire m2 0.3 $xa1 $yip $xa1 $yg
    sa_wire m2 0.3 $xa4 $yip $xa4 $yg
    sa_wire m2 0.3 [expr {$xa1 - 0.15}] $yip [expr {$xa4 + 0.15}] $yip
    sa_via12 $x0 $yg

    # inn gets a bus of its own over the pair, as long as the A spacing
    # allows, so both inputs couple to the same strips
    sa_wire m2 0.3 $x0 $yin $x0 $yg
    sa_wire m2 0.3 [expr {$xa1 + 0.55}] $yin [expr {$xa4 - 0.55}] $yin
    sa_wire m3 0.3 0 $yg $xa1 $yg
    sa_wire m3 0.3 $x0 $yg $wid $yg
    sa_pin inp m3 0 [expr {$yg - 0.15}] 0.3 [expr {$yg + 0.15}]
    sa_pin inn m3 [expr {$wid - 0.3}] [expr {$yg - 0.15}] $wid [expr {$yg + 0.15}]

    # mirrored halves above the pair: side -1 is outn and dn, +1 is outp and dp
    foreach side {-1 1} out {outn outp} low {dn dp} ylow [list $ydn $ydp] {
        set xl [expr {$x0 + $side * $dlat}]
        set xr [expr {$x0 + $side * $drn}]
        set xd [expr {$x0 + $side * $drd}]
        set xi [expr {$xl - $side * 0.88}]
        set xk [expr {$xr + $side * 0.88}]

        # cross pair, source bar carried out to the dn/dp precharge
        set lat [sa_fet $c sky130_fd_pr__nfet_01v8_lvt 2.5 0.15 2 $xl $ylat]
        sa_bar $lat {0 2} $ysrc $xd $xd
        sa_via1 $xl $ylow
        sa_via1 $xl $ysrc
        sa_wire m2 0.3 $xl $ylow $xl $ysrc
        sa_gates $lat top $xi

        # PMOS: cross pair, out precharge, dn/dp precharge
        set pcross [sa_fet $c sky130_fd_pr__pfet_01v8 1.5 0.15 2 $xl [expr {$ypb + 0.75}]]
        set pout   [sa_fet $c sky130_fd_pr__pfet_01v8 1.5 0.15 2 $xr [expr {$ypb + 0.75}]]
        set plow   [sa_fet $c sky130_fd_pr__pfet_01v8 1.0 0.15 2 $xd [expr {$ypb + 0.50}]]
        foreach dev [list $pcross $pout $plow] {
            foreach i {0 2} {
                set xs [lindex [dict get $dev xs] $i]
                sa_rect m1 [expr {$xs - 0.115}] [dict get $dev top] [expr {$xs + 0.115}] 17.64
            }
        }
        sa_gates $pcross bot $xi
        sa_gates $pout bot $xk
        sa_gates $plow bot $xk

        # out node: cross-pair drains, PMOS drains
        sa_wire m1 0.23 $xl [dict get $lat top] $xl $ypb
        sa_bar $pout {1} $yob $xl $xl
        sa_rect m1 [expr {$xd - 0.115}] $ysrc [expr {$xd + 0.115}] $ypb

        # cross-coupled gates
        sa_wire m1 0.23 $xi [dict get $lat htop] $xi [dict get $pcross hbot]

        # clk to the precharge gates
        sa_via1 $xk [dict get $pout hbot]
        sa_wire m2 0.3 $xk [dict get $pout hbot] $xk $yck
        sa_via2 $xk $yck

        # output up to the top edge
        set yx [expr {$side < 0 ? $yc1 : $yc2}]
        sa_via1 $xl $yx
        sa_wire m2 0.3 $xl $yx $xl $hgt
        sa_pin $out m2 [expr {$xl - 0.15}] [expr {$hgt - 0.3}] [expr {$xl + 0.15}] $hgt
    }

    # cross wiring: outn to the right gates, outp to the left gates
    set xil [expr {$x0 - $dlat + 0.88}]
    set xir [expr {$x0 + $dlat - 0.88}]
    sa_via1 $xir $yc1
    sa_wire m2 0.3 [expr {$x0 - $dlat}] $yc1 $xir $yc1
    sa_via1 $xil $yc2
    sa_wire m2 0.3 $xil $yc2 [expr {$x0 + $dlat}] $yc2

    # clk: met3 across the top, met4 down the centre line to the tail
    set xk [expr {$drn + 0.88}]
    sa_wire m3 0.3 [expr {$x0 - $xk - 0.15}] $yck [expr {$x0 + $xk + 0.15}] $yck
    sa_via3 $x0 $yck
    sa_wire m4 0.4 $x0 $yclk $x0 $hgt
    sa_pin clk m4 [expr {$x0 - 0.2}] [expr {$hgt - 0.4}] [expr {$x0 + 0.2}] $hgt
}

sa_strongarm
load strongarm_core -silent
gds write $out_dir/strongarm_core.gds

# ---- sr_latch_core -------------------------------------------------------------

# Eight columns, PMOS over NMOS, the set side a mirror image of the reset
# side. Columns from the left: s_b to s, s to sd, q driver, q keeper. Their
# nets cross on four met2 tracks between the rows.

# One device of a column with its output at xo: a two-finger device is
# centred on its output, a one-finger one has its output on the far side from
# the gate pad. NMOS tops and PMOS bottoms line up, and the supply columns run
# to the rails.
proc sa_latch_fet {c s xo model w nf} {
    set pmos [string match *pfet* $model]
    set y    [expr {$pmos ? 6.40 + $w / 2.0 : 3.05 - $w / 2.0}]
    set x    [expr {$nf == 2 ? $xo : $xo + 0.22 * $s}]
    set dev  [sa_fet $c $model $w 0.15 $nf $x $y]
    if {$nf == 2} {
        set supply {0 2}
    } else {
        set supply [expr {$s > 0 ? 1 : 0}]
    }
    foreach i $supply {
        set xs [lindex [dict get $dev xs] $i]
        if {$pmos} {
            sa_rect m1 [expr {$xs - 0.115}] [dict get $dev top] [expr {$xs + 0.115}] 9.84
        } else {
            sa_rect m1 [expr {$xs - 0.115}] 0.24 [expr {$xs + 0.115}] [dict get $dev bot]
        }
    }
    return $dev
}

proc sa_sr_latch {} {
    set c sr_latch_core
    load $c -silent

    set wid  16.00
    set hgt  10.30
    set xc   [expr {$wid / 2.0}]

    #                 y of track
    set t1   3.90    ;# s
    set t2   4.45    ;# r
    set t3   5.00    ;# sd, q, rd
    set t4   5.55    ;# qb
    set yng  3.325   ;# NMOS gate pads
    set ypg  6.08    ;# PMOS gate pads

    sa_tap p 0 $wid 0.24
    sa_tap n 0.2 [expr {$wid - 0.2}] 9.84
    sa_rect m1 0 9.60 $wid 10.08
    sa_rect nwell 0 5.00 $wid $hgt
    sa_pin vss m1 0 0 0.5 0.48
    sa_pin vdd m1 0 9.60 0.5 10.08

    # set side (s = 1) and its mirror, the reset side (s = -1)
    foreach s {1 -1} in {s_b r_b} inv {s r} drv {sd rd} q {q qb} qx {qb q} {
        set x1 [expr {$xc - $s * 7.10}]
        set x2 [expr {$xc - $s * 5.30}]
        set x3 [expr {$xc - $s * 3.00}]
        set x4 [expr {$xc - $s * 1.20}]

        # input inverter, skewed for a fast rising edge
        set p1 [sa_latch_fet $c $s $x1 sky130_fd_pr__pfet_01v8 1.5 2]
        set n1 [sa_latch_fet $c $s $x1 sky130_fd_pr__nfet_01v8 0.5 1]
        # pull-up gate drive
        set p2 [sa_latch_fet $c $s $x2 sky130_fd_pr__pfet_01v8 1.0 1]
        set n2 [sa_latch_fet $c $s $x2 sky130_fd_pr__nfet_01v8 2.0 1]
        # output driver: PMOS from the drive, NMOS from the far side
        set p3 [sa_latch_fet $c $s $x3 sky130_fd_pr__pfet_01v8 2.5 2]
        set n3 [sa_latch_fet $c $s $x3 sky130_fd_pr__nfet_01v8 1.0 2]
        # keeper
        set p4 [sa_latch_fet $c $s $x4 sky130_fd_pr__pfet_01v8 0.42 1]
        set n4 [sa_latch_fet $c $s $x4 sky130_fd_pr__nfet_01v8 0.42 1]

        # outputs, NMOS top to PMOS bottom
        foreach xo [list $x1 $x2 $x3 $x4] {
            sa_wire m1 0.23 $xo 3.05 $xo 6.40
        }

        # gates of the three inverters
        foreach xo [list $x1 $x2 $x4] pd [list $p1 $p2 $p4] nd [list $n1 $n2 $n4] {
            set xg [expr {$xo + $s * 0.88}]
            sa_gates $pd bot $xg
            sa_gates $nd top $xg
            sa_wire m1 0.23 $xg $yng $xg $ypg
        }
        set xgp [expr {$x3 - $s * 0.88}]
        set xgn [expr {$x3 + $s * 0.88}]
        sa_gates $p3 bot $xgp
        sa_gates $n3 top $xgn
        sa_wire m1 0.23 $xgp $t3 $xgp $ypg
        sa_wire m1 0.23 $xgn $yng $xgn $t2

        # input from below, on met2 from the first NMOS gate pad
        set xi [expr {$x1 + $s * 0.88}]
        sa_via1 $xi $yng
        sa_wire m2 0.3 $xi 0 $xi $yng
        sa_pin $in m2 [expr {$xi - 0.15}] 0 [expr {$xi + 0.15}] 0.3

        # drive: second output to the driver's PMOS gate
        sa_via1 $x2 $t3
        sa_via1 $xgp $t3
        sa_wire m2 0.3 $x2 $t3 $xgp $t3
        sa_pin $drv m2 [expr {min($x2, $xgp)}] [expr {$t3 - 0.15}] [expr {max($x2, $xgp)}] [expr {$t3 + 0.15}]
    }

    # s: set inverter out, drive gate, qb driver's NMOS
    set ys $t1
    sa_via1 [expr {$xc - 7.10}] $ys
    sa_via1 [expr {$xc - 5.30 + 0.88}] $ys
    sa_via1 [expr {$xc + 3.00 - 0.88}] $ys
    sa_wire m2 0.3 [expr {$xc - 7.10 - 0.15}] $ys [expr {$xc + 3.00 - 0.88 + 0.15}] $ys
    sa_pin s m2 [expr {$xc - 7.10 - 0.15}] [expr {$ys - 0.15}] [expr {$xc - 6.0}] [expr {$ys + 0.15}]

    # r: the mirror on its own track
    set yr $t2
    sa_via1 [expr {$xc + 7.10}] $yr
    sa_via1 [expr {$xc + 5.30 - 0.88}] $yr
    sa_via1 [expr {$xc - 3.00 + 0.88}] $yr
    sa_wire m2 0.3 [expr {$xc - 3.00 + 0.88 - 0.15}] $yr [expr {$xc + 7.10 + 0.15}] $yr
    sa_pin r m2 [expr {$xc + 6.0}] [expr {$yr - 0.15}] [expr {$xc + 7.10 + 0.15}] [expr {$yr + 0.15}]

    # q: driver and keeper outputs, the other keeper's gate, up to the top
    sa_via1 [expr {$xc - 3.00}] $t3
    sa_via1 [expr {$xc - 1.20}] $t3
    sa_via1 [expr {$xc + 1.20 - 0.88}] $t3
    sa_wire m2 0.3 [expr {$xc - 3.00 - 0.15}] $t3 [expr {$xc + 1.20 - 0.88 + 0.15}] $t3
    sa_wire m2 0.3 [expr {$xc - 1.20}] $t3 [expr {$xc - 1.20}] $hgt
    sa_pin q m2 [expr {$xc - 1.35}] [expr {$hgt - 0.3}] [expr {$xc - 1.05}] $hgt

    # qb
    sa_via1 [expr {$xc + 3.00}] $t4
    sa_via1 [expr {$xc + 1.20}] $t4
    sa_via1 [expr {$xc - 1.20 + 0.88}] $t4
    sa_wire m2 0.3 [expr {$xc - 1.20 + 0.88 - 0.15}] $t4 [expr {$xc + 3.00 + 0.15}] $t4
    sa_pin qb m2 [expr {$xc + 1.2}] [expr {$t4 - 0.15}] [expr {$xc + 3.00 + 0.15}] [expr {$t4 + 0.15}]
}

sa_sr_latch
load sr_latch_core -silent
gds write $out_dir/sr_latch_core.gds

# ---- end of slicer ----

# ------------------------------------------------------------------------------
# Pair (cell slicer_pair)
# ------------------------------------------------------------------------------

# The +h1 half is drawn on the left in its own coordinates, and every shape
# and cell of it is drawn again reflected about the axis for the -h1 half, so
# the two halves are exact mirror images. The DAC is placed from its bounding
# box and wired from its labels.

set sa_axis 0.0
set sa_side 1

proc sa_mx {x} {
    global sa_axis sa_side
    return [expr {$sa_side > 0 ? $x : 2.0 * $sa_axis - $x}]
}

proc sa_mrect {layer x1 y1 x2 y2} {
    sa_rect $layer [sa_mx $x1] $y1 [sa_mx $x2] $y2
}

proc sa_mwire {layer w x1 y1 x2 y2} {
    sa_wire $layer $w [sa_mx $x1] $y1 [sa_mx $x2] $y2
}

proc sa_mvia {kinds x y} {
    foreach kind $kinds {
        sa_$kind [sa_mx $x] $y
    }
}

proc sa_mpin {name layer x1 y1 x2 y2} {
    sa_pin $name $layer [sa_mx $x1] $y1 [sa_mx $x2] $y2
}

# bounding box of a cell in um
proc sa_bbox {cell} {
    load $cell -silent
    box values 0 0 0 0
    select top cell
    set bb [lmap v [box values] {magic::i2u $v}]
    select clear
    return $bb
}

# a label of a cell: its rectangle in um and its layer
proc sa_label {cell name} {
    load $cell -silent
    box values 0 0 0 0
    findlabel $name
    set bb [lmap v [box values] {magic::i2u $v}]
    select area labels
    set layer [lindex [setlabel layer] 0]
    select clear
    if {$layer eq ""} {
        error "$cell has no label $name"
    }
    return [list {*}$bb $layer]
}

# Place a cell with its origin at x (left-half coordinates) and y. flip -1
# reflects it, and the -h1 half reflects every cell once more.
proc sa_place {parent cell use x y flip} {
    global sa_side
    set cb [sa_bbox $cell]
    load $parent -silent
    set xo [sa_mx $x]
    if {$flip * $sa_side < 0} {
        set xo [expr {$xo - [lindex $cb 0] - [lindex $cb 2]}]
    }
    sa_box $xo $y $xo $y
    getcell $cell child 0 0
    if {$flip * $sa_side < 0} {
        sideways
    }
    identify $use
    select clear
}

# metal layer names as Magic paints them
proc sa_layer {name} {
    return [dict get {metal1 m1 metal2 m2 metal3 m3 metal4 m4} $name]
}

proc sa_half {side dac} {
    global sa_side sa_axis
    set sa_side $side
    set c  slicer_pair
    set xa $sa_axis
    set sx [expr {$side > 0 ? "p" : "n"}]

    # DAC at the bottom, its right edge on the axis
    lassign [sa_bbox $dac] dx1 dy1 dx2 dy2
    set hd [expr {$dy2 - $dy1}]
    sa_place $c $dac xdac_$sx [expr {$xa - $dx2}] [expr {-$dy1}] 1

    #                     slicer, from the SA centre
    set xc   [expr {$xa - 20.66}]
    set ysa  [expr {$hd + 3.0}]          ;# SA bottom
    set ym   [expr {$ysa + 5.175}]       ;# mux bottom, outputs level with the SA inputs
    set yl   [expr {$ysa + 20.30}]       ;# latch bottom
    set yj   [expr {$ysa + 18.70}]       ;# outn and outp jogs
    set yclk [expr {$ysa + 19.50}]       ;# clock branches
    set ythr [expr {$hd + 1.0}]          ;# threshold from the DAC
    set xmux [expr {$xc - 18.66}]        ;# mux origin
    set xref [expr {$xc + 18.66}]        ;# reflected mux origin

    set ybus [dict create cal_en_b [expr {$ysa + 31.6}] cal_en [expr {$ysa + 32.6}] \
        vcal [expr {$ysa + 33.6}] pad [expr {$ysa + 34.6}]]
    set yvss [expr {$ysa + 36.0}]
    set yvdd [expr {$ysa + 37.2}]
    set ytop [expr {$ysa + 38.0}]

    sa_place $c cal_mux_core   xmux_$sx $xmux $ym  1
    sa_place $c cal_mux_core   xref_$sx $xref $ym -1
    sa_place $c strongarm_core xsa_$sx  [expr {$xc - 5.70}] $ysa 1
    sa_place $c sr_latch_core  xsr_$sx  [expr {$xc - 8.00}] $yl  1
    load $c -silent

    # Signal and threshold inputs are one mirror image about the SA's centre
    # line: same mux, same met3 length, same height. The pad reaches its mux
    # from the bus above and the threshold reaches its own from the DAC below,
    # both on met4 outside the mux-to-SA span, so the comparator's kick meets
    # the same load on in and ref.
    sa_mwire m3 0.3 [expr {$xc - 11.20}] [expr {$ysa + 8.225}] [expr {$xc - 5.70}] [expr {$ysa + 8.225}]
    sa_mwire m3 0.3 [expr {$xc + 5.70}] [expr {$ysa + 8.225}] [expr {$xc + 11.20}] [expr {$ysa + 8.225}]

    # threshold: DAC out up on met2, across on met3, up on met4 to the
    # reflected mux, whose pad and vcal inputs it joins on met3
    lassign [sa_label $dac out] ox1 oy1 ox2 oy2
    load $c -silent
    set xo [expr {$xa - $dx2 + ($ox1 + $ox2) / 2.0}]
    set yo [expr {$oy1 - $dy1}]
    set xv [expr {$xref - 5.61}]
    set xp [expr {$xref - 1.85}]
    sa_mwire m2 0.3 $xo $yo $xo $ythr
    sa_mvia via2 $xo $ythr
    sa_mwire m3 0.5 $xo $ythr $xv $ythr
    sa_mvia via3 $xv $ythr
    sa_mwire m4 0.4 $xv $ythr $xv [expr {$ym + 7.75}]
    sa_mvia via3 $xv [expr {$ym + 7.75}]
    sa_mwire m3 0.3 $xv [expr {$ym + 7.75}] $xp [expr {$ym + 7.75}]

    # select lines and inputs: met4 down from the buses to the mux landings
    foreach {net x y} [list cal_en   [expr {$xmux + 1.00}] [expr {$ym + 8.35}] \
                            pad      [expr {$xmux + 1.85}] [expr {$ym + 7.75}] \
                            vcal     [expr {$xmux + 5.61}] [expr {$ym + 7.75}] \
                            cal_en_b [expr {$xmux + 6.45}] [expr {$ym + 0.30}] \
                            cal_en   [expr {$xref - 1.00}] [expr {$ym + 8.35}] \
                            cal_en_b [expr {$xref - 6.45}] [expr {$ym + 0.30}]] {
        set yb [dict get $ybus $net]
        sa_mvia via3 $x $y
        sa_mvia via3 $x $yb
        sa_mwire m4 0.4 $x $y $x $yb
    }
    foreach net {cal_en_b cal_en vcal pad} x0 [list [expr {$xmux + 6.45}] [expr {$xmux + 1.00}] \
                                                  [expr {$xmux + 5.61}] [expr {$xmux + 1.85}]] {
        set yb [dict get $ybus $net]
        sa_mwire m3 0.4 [expr {$x0 - 0.25}] $yb $xa $yb
    }

    # comparator outputs to the latch inputs
    foreach dx {-1.50 1.50} dl {-6.22 6.22} {
        set x1 [expr {$xc + $dx}]
        set x2 [expr {$xc + $dl}]
        sa_mwire m2 0.3 $x1 [expr {$ysa + 18.10}] $x1 $yj
        sa_mwire m2 0.3 [expr {min($x1, $x2) - 0.15}] $yj [expr {max($x1, $x2) + 0.15}] $yj
        sa_mwire m2 0.3 $x2 $yj $x2 $yl
    }

    # clock branch, axis to the SA's centre line
    sa_mwire m4 0.4 $xc [expr {$ysa + 18.10}] $xc $yclk
    sa_mvia via3 $xc $yclk
    sa_mwire m3 0.4 $xc $yclk $xa $yclk

    # latch output to the top edge
    set xq [expr {$xc - 1.20}]
    sa_mvia {via2 via3} $xq [expr {$yl + 10.15}]
    sa_mwire m4 0.4 $xq [expr {$yl + 10.15}] $xq $ytop
    sa_mpin q$sx m4 [expr {$xq - 0.2}] [expr {$ytop - 0.4}] [expr {$xq + 0.2}] $ytop

    # supplies: cell rails out on met1 to met2 straps each side of the SA
    set xs1 [expr {$xc - 10.30}]
    set xd1 [expr {$xc - 9.30}]
    set xs2 [expr {$xc + 10.30}]
    set xd2 [expr {$xc + 9.30}]
    foreach {y1 y2 x1 x2} [list $ysa [expr {$ysa + 0.48}] [expr {$xc - 10.6}] [expr {$xc + 10.6}] \
                                [expr {$ysa + 17.40}] [expr {$ysa + 17.88}] [expr {$xc - 9.6}] [expr {$xc + 9.6}] \
                                $ym [expr {$ym + 0.48}] [expr {$xc - 11.2}] [expr {$xc - 10.0}] \
                                [expr {$ym + 8.10}] [expr {$ym + 8.58}] [expr {$xc - 11.2}] [expr {$xc - 9.0}] \
                                $ym [expr {$ym + 0.48}] [expr {$xc + 10.0}] [expr {$xc + 11.2}] \
                                [expr {$ym + 8.10}] [expr {$ym + 8.58}] [expr {$xc + 9.0}] [expr {$xc + 11.2}] \
                                $yl [expr {$yl + 0.48}] [expr {$xc - 10.6}] [expr {$xc + 10.6}] \
                                [expr {$yl + 9.60}] [expr {$yl + 10.08}] [expr {$xc - 9.6}] [expr {$xc + 9.6}]] {
        sa_mrect m1 $x1 $y1 $x2 $y2
    }
    foreach x [list $xs1 $xs2] {
        sa_mwire m2 0.6 $x $ysa $x [expr {$yvss + 0.4}]
        foreach y [list [expr {$ysa + 0.24}] [expr {$ym + 0.24}] [expr {$yl + 0.24}] $yvss] {
            sa_mvia via1 $x $y
        }
    }
    foreach x [list $xd1 $xd2] {
        sa_mwire m2 0.6 $x [expr {$ym + 8.10}] $x [expr {$yvdd + 0.4}]
        foreach y [list [expr {$ym + 8.34}] [expr {$ysa + 17.64}] [expr {$yl + 9.84}] $yvdd] {
            sa_mvia via1 $x $y
        }
    }

    # DAC supplies up the outer edge on met3 to the top rails
    foreach net {vss vdd} xs {-2.0 -3.2} ytap [list $yvss $yvdd] {
        lassign [sa_label $dac $net] rx1 ry1 rx2 ry2 layer
        load $c -silent
        set yr [expr {($ry1 + $ry2) / 2.0 - $dy1}]
        set hr [expr {max($ry2 - $ry1, 0.3)}]
        set lm [sa_layer $layer]
        set xe [expr {$xa - $dx2 + $dx1}]
        sa_mrect $lm [expr {$xe + $xs - 0.3}] [expr {$yr - $hr / 2.0}] [expr {$xe + 0.5}] [expr {$yr + $hr / 2.0}]
        if {$lm eq "m1"} {
            sa_mvia {via1 via2} [expr {$xe + $xs}] $yr
        } else {
            sa_mvia via2 [expr {$xe + $xs}] $yr
        }
        sa_mwire m3 0.6 [expr {$xe + $xs}] $yr [expr {$xe + $xs}] $ytap
        sa_mvia {via1 via2} [expr {$xe + $xs}] $ytap
    }

    # DAC codes to the bottom edge
    for {set k 0} {$k < 8} {incr k} {
        lassign [sa_label $dac b$k] bx1 by1 bx2 by2
        load $c -silent
        set xb [expr {$xa - $dx2 + ($bx1 + $bx2) / 2.0}]
        sa_mwire m2 0.3 $xb [expr {($by1 + $by2) / 2.0 - $dy1}] $xb -1.0
        sa_mpin ${sx}b$k m2 [expr {$xb - 0.15}] -1.0 [expr {$xb + 0.15}] -0.6
    }
    lassign [sa_label $dac nbias] bx1 by1 bx2 by2
    load $c -silent
    set xb [expr {$xa - $dx2 + ($bx1 + $bx2) / 2.0}]
    sa_mwire m2 0.3 $xb [expr {($by1 + $by2) / 2.0 - $dy1}] $xb -1.2
    sa_mvia via2 $xb -1.2
    sa_mwire m3 0.4 $xb -1.2 $xa -1.2

    return [list $hd $ysa $ytop $yvss $yvdd $ybus $yclk]
}

proc sa_pair {} {
    global sa_axis sa_side
    set c   slicer_pair
    set dac thr_dac_core
    if {[cellname list exists $dac] eq 0} {
        error "the pair needs the cell $dac"
    }

    # Magic 8.3 leaves the poly-resistor marker (86/20) out of a cell it has
    # already written once, which turns res_high_po into res_generic_po. The
    # DAC's cells were written to their own GDS above, so they are saved and
    # read back before the pair uses them.
    set cells [lsearch -all -inline [cellname list allcells] thr_dac*]
    file mkdir build/mag
    foreach cell $cells {
        cellname filepath $cell build/mag
    }
    writeall force {*}$cells
    foreach cell $cells {
        flush $cell
    }

    lassign [sa_bbox $dac] dx1 dy1 dx2 dy2
    set sa_axis [expr {$dx2 - $dx1}]
    set xa $sa_axis

    load $c -silent
    box values 0 0 0 0
    foreach side {1 -1} {
        lassign [sa_half $side $dac] hd ysa ytop yvss yvdd ybus yclk
    }
    set sa_side 1

    # top rails across the pair, and the DAC's vddq rail labelled
    sa_rect m1 -3.5 [expr {$yvss - 0.4}] [expr {2 * $xa + 3.5}] [expr {$yvss + 0.4}]
    sa_rect m1 -3.5 [expr {$yvdd - 0.4}] [expr {2 * $xa + 3.5}] [expr {$yvdd + 0.4}]
    sa_pin vss m1 [expr {2 * $xa + 1.5}] [expr {$yvss - 0.4}] [expr {2 * $xa + 3.5}] [expr {$yvss + 0.4}]
    sa_pin vdd m1 -3.5 [expr {$yvdd - 0.4}] -1.5 [expr {$yvdd + 0.4}]
    lassign [sa_label $dac vddq] rx1 ry1 rx2 ry2 layer
    load $c -silent
    set yq [expr {($ry1 + $ry2) / 2.0 - $dy1}]
    set hq [expr {max($ry2 - $ry1, 0.3) / 2.0}]
    sa_pin vddq [sa_layer $layer] [expr {$xa - 0.5}] [expr {$yq - $hq}] [expr {$xa + 0.5}] [expr {$yq + $hq}]

    # clock trunk on the axis, balanced by construction
    sa_wire m4 0.4 $xa $yclk $xa $ytop
    sa_via3 $xa $yclk
    sa_pin clk m4 [expr {$xa - 0.2}] [expr {$ytop - 0.4}] [expr {$xa + 0.2}] $ytop

    # bus ports on the top edge
    foreach net {pad vcal cal_en cal_en_b} x [list [expr {$xa - 15.0}] [expr {$xa + 15.0}] \
                                               [expr {$xa - 7.5}] [expr {$xa + 7.5}]] {
        set yb [dict get $ybus $net]
        sa_via3 $x $yb
        sa_wire m4 0.4 $x $yb $x $ytop
        sa_pin $net m4 [expr {$x - 0.2}] [expr {$ytop - 0.4}] [expr {$x + 0.2}] $ytop
    }

    # nbias between the two DACs, out at the bottom on the axis
    sa_wire m3 0.4 $xa -1.2 $xa -2.0
    sa_pin nbias m3 [expr {$xa - 0.2}] -2.0 [expr {$xa + 0.2}] -1.6
}

sa_pair
load slicer_pair -silent
gds write $out_dir/slicer_pair.gds

# ---- end of pair ----

quit -noprompt
