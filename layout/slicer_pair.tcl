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

# ---- end of slicer ----

# ------------------------------------------------------------------------------
# Pair (cell slicer_pair)
# ------------------------------------------------------------------------------

# ---- end of pair ----

quit -noprompt
