load int1_rc
snap internal
drc off

# SIZES
set res_w 1.41                 ;# kit width, res_high_po_1p41
set res_l 243.58               ;# one 56.4k unit
set res_pitch 1.89             ;# the generator's pitch at this width
set cap_side 23.32             ;# with the fringe between plates, 8 units make 9.24 pF
set cap_pitch 28.0
set track_pitch 0.8

# Rin1 is 8 units and Rdac1 4 units a side. The row is mirrored about its centre, so every
# chain's centroid sits there, and a dummy closes each end.
set half {inp inn dacp dacn inp inn inn inp dacn dacp inn inp}
set order [concat dummy $half [lreverse $half] dummy]
set units [llength $order]

proc um {value} { return [expr {round($value * 200.0)}] }

proc paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc contact {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The generator puts the instance's corner at the box; move its origin to the point given.
proc place_device {generator name params x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell $generator $name {*}$params
    select cell $name
    set bounds [box values]
    set dx [expr {[um $x] - ([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set dy [expr {[um $y] - ([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    move to [expr {[lindex $bounds 0] + $dx}] [expr {[lindex $bounds 1] + $dy}]
    select clear
}

proc pin {name layer x y size} {
    contact $layer $x $y $size
    label $name c $layer
    port make
}

# RESISTOR ARRAY
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l $res_l
dict set params nx $units
place_device sky130::sky130_fd_pr__res_high_po_1p41 rarray $params 0 0

set pad_y [expr {$res_l / 2.0 + 1.0}]
set ring_x [expr {($units - 1) / 2.0 * $res_pitch + 1.355}]
proc column_x {index} {
    global units res_pitch
    return [expr {($index - ($units - 1) / 2.0) * $res_pitch}]
}

# Each chain runs left to right. Joints alternate top and bottom, starting at the top,
# so both ends of every chain land at the bottom.
set top_joints {}
set bottom_joints {}
set chain_ends {}
foreach chain {inp inn dacp dacn} {
    set columns [lsearch -all $order $chain]
    for {set k 0} {$k < [llength $columns] - 1} {incr k} {
        set pair [list [lindex $columns $k] [lindex $columns [expr {$k + 1}]]]
        if {$k % 2 == 0} { lappend top_joints $pair } else { lappend bottom_joints $pair }
    }
    lappend chain_ends $chain [lindex $columns 0] [lindex $columns end]
}

proc joint {pair y side} {
    global pad_y
    set level [expr {$side * $pad_y}]
    foreach column $pair {
        set x [column_x $column]
        paint_box metal1 [expr {$x - 0.25}] $level [expr {$x + 0.25}] $y
        contact via1 $x $y 0.32
    }
    paint_box metal2 [column_x [lindex $pair 0]] [expr {$y - 0.15}] [column_x [lindex $pair 1]] [expr {$y + 0.15}]
}

set y [expr {$pad_y + 3.0}]
foreach pair $top_joints {
    joint $pair $y 1
    set y [expr {$y + $track_pitch}]
}
set top_edge $y

set y [expr {-$pad_y - 3.0}]
foreach pair $bottom_joints {
    joint $pair $y -1
    set y [expr {$y - $track_pitch}]
}

# CHAIN ENDS
# inp, inn, dacp and dacn leave to the left; each chain's last unit joins its summing node.
set left_edge [expr {-$ring_x - 8.0}]
set end_tracks {}
foreach {chain first last} $chain_ends {
    set x [column_x $first]
    paint_box metal1 [expr {$x - 0.25}] [expr {-$pad_y}] [expr {$x + 0.25}] $y
    contact via1 $x $y 0.32
    paint_box metal2 $left_edge [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    pin $chain metal2 [expr {$left_edge + 0.3}] $y 0.6
    set y [expr {$y - $track_pitch}]
}

set sum_y(p) $y
set sum_y(n) [expr {$y - 2.0 * $track_pitch}]
set sum_columns(p) {}
set sum_columns(n) {}
foreach {chain first last} $chain_ends {
    lappend sum_columns([string index $chain end]) $last
}
foreach side {p n} {
    foreach column $sum_columns($side) {
        set x [column_x $column]
        paint_box metal1 [expr {$x - 0.25}] [expr {-$pad_y}] [expr {$x + 0.25}] $sum_y($side)
        contact via1 $x $sum_y($side) 0.32
    }
}

# DUMMIES AND SUBSTRATE
# Both ends of each dummy go to vss, and so does the guard ring through a strap on each side.
foreach column [list 0 [expr {$units - 1}]] sign {-1 1} {
    set x [column_x $column]
    set strap [expr {$sign * ($ring_x + 1.5)}]
    foreach level [list $pad_y [expr {-$pad_y}]] {
        paint_box metal1 $x [expr {$level - 0.3}] $strap [expr {$level + 0.3}]
    }
    paint_box locali [expr {$sign * ($ring_x - 0.2)}] -3 [expr {$strap + $sign * 0.4}] 3
    contact viali $strap 0 0.4
    paint_box metal1 [expr {$strap - 0.3}] [expr {-$pad_y - 0.3}] [expr {$strap + 0.3}] [expr {$pad_y + 0.3}]
}
set vss_x [expr {-$ring_x - 1.5}]
paint_box metal1 [expr {$vss_x - 0.3}] [expr {$pad_y + 0.3}] [expr {$vss_x + 0.3}] [expr {$top_edge + 2.0}]
paint_box metal1 [expr {$vss_x - 0.3}] [expr {$top_edge + 1.4}] [expr {-$vss_x + 0.3}] [expr {$top_edge + 2.0}]
paint_box metal1 [expr {-$vss_x - 0.3}] [expr {$pad_y + 0.3}] [expr {-$vss_x + 0.3}] [expr {$top_edge + 2.0}]
pin vss metal1 0 [expr {$top_edge + 1.7}] 0.6

# CAPACITOR ARRAY
# Rows p, n, n, p: both halves of Ci1 share one centroid. Top plates (summing nodes) join on
# metal5 straps, bottom plates (outputs) on metal3, and each side's rows meet at its own edge.
set cap_columns 4
set cap_x0 [expr {$ring_x + 20.0 + $cap_side / 2.0}]
set cap_y0 [expr {-1.5 * $cap_pitch}]
set rows {p n n p}
# The generator's bottom plate (metal3) overhangs the capm by 0.93 um on x and 0.2 um on y,
# and its capm sits 0.73 um left of the cell's origin.
set plate_x [expr {$cap_side / 2.0 + 0.93}]
set plate_y [expr {$cap_side / 2.0 + 0.2}]
set bridge [expr {($cap_pitch - 2.0 * $plate_x) / 2.0 + 0.07}]
set cap_left [expr {$cap_x0 - $plate_x}]
set cap_right [expr {$cap_x0 + ($cap_columns - 1) * $cap_pitch + $plate_x}]

set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w $cap_side
dict set params l $cap_side
foreach row {0 1 2 3} {
    set yc [expr {$cap_y0 + $row * $cap_pitch}]
    for {set column 0} {$column < $cap_columns} {incr column} {
        set xc [expr {$cap_x0 + $column * $cap_pitch}]
        place_device sky130::sky130_fd_pr__cap_mim_m3_1 ci_${row}_$column $params $xc $yc
        contact via4 [expr {$xc - 0.73}] $yc 1.6
    }
    set side [lindex $rows $row]
    set first [expr {$cap_x0 - 0.73}]
    set last [expr {$cap_x0 + ($cap_columns - 1) * $cap_pitch - 0.73}]
    # metal3 only between the plates, because metal3 over a unit would merge into its capm
    for {set column 1} {$column < $cap_columns} {incr column} {
        set xg [expr {$cap_x0 + $column * $cap_pitch - $cap_pitch / 2.0}]
        paint_box metal3 [expr {$xg - $bridge}] [expr {$yc - $plate_y}] [expr {$xg + $bridge}] [expr {$yc + $plate_y}]
    }
    if {$side eq "p"} {
        paint_box metal3 [expr {$cap_left - 4.0}] [expr {$yc - $plate_y}] [expr {$cap_left + 0.06}] [expr {$yc + $plate_y}]
        paint_box metal5 [expr {$cap_left - 9.0}] [expr {$yc - 0.8}] [expr {$last + 0.8}] [expr {$yc + 0.8}]
    } else {
        paint_box metal3 [expr {$cap_right - 0.06}] [expr {$yc - $plate_y}] [expr {$cap_right + 4.0}] [expr {$yc + $plate_y}]
        paint_box metal5 [expr {$first - 0.8}] [expr {$yc - 0.8}] [expr {$cap_right + 9.0}] [expr {$yc + 0.8}]
    }
}
set cap_bottom [expr {$cap_y0 - $plate_y}]
set cap_top [expr {$cap_y0 + 3 * $cap_pitch + $plate_y}]
paint_box metal3 [expr {$cap_left - 4.0}] $cap_bottom [expr {$cap_left - 2.0}] $cap_top
paint_box metal3 [expr {$cap_right + 2.0}] $cap_bottom [expr {$cap_right + 4.0}] $cap_top

# SUMMING NODES TO THE TOP PLATES
foreach side {p n} edge [list [expr {$cap_left - 7.5}] [expr {$cap_right + 7.5}]] {
    set xs [expr {$side eq "p" ? $edge - 4.0 : $edge + 4.0}]
    set xl [lindex [lsort -real [list [column_x [lindex $sum_columns($side) 0]] [column_x [lindex $sum_columns($side) 1]]]] 0]
    paint_box metal2 $xl [expr {$sum_y($side) - 0.15}] [expr {$xs + 0.8}] [expr {$sum_y($side) + 0.15}]
    contact via2 $xs $sum_y($side) 0.5
    contact via3 $xs $sum_y($side) 0.5
    contact via4 $xs $sum_y($side) 1.6
    paint_box metal5 [expr {$xs - 0.8}] [expr {$sum_y($side) - 0.8}] [expr {$edge + 1.5}] [expr {$sum_y($side) + 0.8}]
    paint_box metal5 [expr {$edge - 1.5}] [expr {min($sum_y($side) - 0.8, $cap_bottom)}] [expr {$edge + 1.5}] $cap_top
}

# PORTS
pin sump metal5 [expr {$cap_left - 7.5}] [expr {$cap_top - 1.0}] 1.6
pin sumn metal5 [expr {$cap_right + 7.5}] [expr {$cap_top - 1.0}] 1.6
pin outp metal3 [expr {$cap_left - 3.0}] [expr {$cap_top - 1.0}] 1.0
pin outn metal3 [expr {$cap_right + 3.0}] [expr {$cap_top - 1.0}] 1.0

select top cell
gds write int1_rc.gds
quit -noprompt
