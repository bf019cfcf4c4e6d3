load int2_rc
snap internal
drc off
source [file join [file dirname [info script]] draw.tcl]

# SIZES
set rin_l 50.07                ;# Rin2 unit, 56.4k at 0.35 um
set rdac_l 88.71               ;# Rdac2 unit, 99.8k at 0.35 um
set res_pitch 0.83             ;# the generator's array pitch at 0.35 um
set cap_side 25.57             ;# with the fringe between plates, 2 units make 2.77 pF
set cap_gap 4.0
set track_pitch 0.8

# Rin2 and Rdac2 are 8 units a side. Each block of four holds one unit of each chain, and the
# next block swaps the halves. The row is mirrored about its centre, so every chain's centroid
# sits there, and a dummy closes each end. Rdac2's units are twice as long as 16 of half the
# length would be, because the joints' wiring, about 3 fF each, delays the DAC2 pulse.
set block_a {inp dacp dacn inn}
set block_b {inn dacn dacp inp}
set half [concat $block_a $block_b $block_a $block_b]
set order [concat dummy $half [lreverse $half] dummy]
set units [llength $order]

set length(inp) $rin_l
set length(inn) $rin_l
set length(dacp) $rdac_l
set length(dacn) $rdac_l
set length(dummy) [expr {max($rin_l, $rdac_l)}]
set long_l $length(dummy)

proc column_x {index} {
    global units res_pitch
    return [expr {($index - ($units - 1) / 2.0) * $res_pitch}]
}

# Contact head of a column, inside the generator's metal1
proc head_y {index side} {
    global order length
    return [expr {$side * ($length([lindex $order $index]) / 2.0 + 1.0)}]
}

# RESISTOR ROW
# Units are placed one by one, because the two chains differ in length, and without the
# generator's own ring, which would not abut between unequal units. One tap ring closes the row.
set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set params guard 0
for {set i 0} {$i < $units} {incr i} {
    dict set params l $length([lindex $order $i])
    place sky130_fd_pr__res_high_po_0p35 r$i $params [column_x $i] 0
}

set ring_x [expr {-[column_x 0] + 1.2}]
set ring_y [expr {$long_l / 2.0 + 3.1}]
box values [um -$ring_x] [um -$ring_y] [um $ring_x] [um $ring_y]
sky130::subconn_guard_draw

# JOINTS
# Each chain runs left to right. Joints alternate top and bottom, starting at the top, so both
# ends of every chain land at the bottom. Joints that do not overlap share a track.
set joints(1) {}
set joints(-1) {}
set chain_ends {}
foreach chain {inp inn dacp dacn} {
    set columns [lsearch -all $order $chain]
    for {set k 0} {$k < [llength $columns] - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        lappend joints($side) [list [lindex $columns $k] [lindex $columns [expr {$k + 1}]]]
    }
    lappend chain_ends $chain [lindex $columns 0] [lindex $columns end]
}

proc stub {column y side} {
    set x [column_x $column]
    rect metal1 [expr {$x - 0.15}] [head_y $column $side] [expr {$x + 0.15}] $y
    via 1 $x $y
}

foreach side {1 -1} {
    set base [expr {$side * ($ring_y + 1.5)}]
    set track_ends {}
    foreach pair [lsort -integer -index 0 $joints($side)] {
        lassign $pair a b
        set track 0
        while {$track < [llength $track_ends] && [lindex $track_ends $track] >= $a} {
            incr track
        }
        if {$track == [llength $track_ends]} {
            lappend track_ends $b
        } else {
            lset track_ends $track $b
        }
        set y [expr {$base + $side * $track * $track_pitch}]
        stub $a $y $side
        stub $b $y $side
        rect metal2 [column_x $a] [expr {$y - 0.15}] [column_x $b] [expr {$y + 0.15}]
    }
    set edge($side) [expr {$base + $side * [llength $track_ends] * $track_pitch}]
}

# DUMMIES AND SUBSTRATE
# Both ends of each dummy go to a metal1 strap over the ring's side, tied to the ring at its middle.
foreach column [list 0 [expr {$units - 1}]] sign {-1 1} {
    set x [column_x $column]
    set strap [expr {$sign * $ring_x}]
    foreach side {1 -1} {
        set y [head_y $column $side]
        rect metal1 $x [expr {$y - 0.15}] $strap [expr {$y + 0.15}]
    }
    rect locali [expr {$strap - 0.3}] -0.3 [expr {$strap + 0.3}] 0.3
    rect viali [expr {$strap - 0.2}] -0.2 [expr {$strap + 0.2}] 0.2
    rect metal1 [expr {$strap - 0.3}] [head_y $column -1] [expr {$strap + 0.3}] [head_y $column 1]
}
set vss_x [expr {-$ring_x}]
rect metal1 [expr {$vss_x - 0.3}] [head_y 0 1] [expr {$vss_x + 0.3}] [expr {$edge(1) + 0.5}]
port_pin vss metal1 $vss_x [expr {$edge(1) + 0.2}] 0.6

# CHAIN ENDS
# inp, inn, dacp and dacn leave to the left, and each chain's last unit joins its summing node.
set left_edge [expr {-$ring_x - 3.0}]
set y [expr {$edge(-1) - 0.5}]
foreach {chain first last} $chain_ends {
    stub $first $y -1
    rect metal2 $left_edge [expr {$y - 0.15}] [column_x $first] [expr {$y + 0.15}]
    port_pin $chain metal2 [expr {$left_edge + 0.3}] $y 0.6
    set y [expr {$y - $track_pitch}]
}
set ends_bottom $y

# CAPACITOR COLUMN
# Units p, n, n, p from the top, so both halves of Ci2 share one centroid. Top plates (summing
# nodes) join on metal5 straps, bottom plates (outputs) on metal3, each side at its own edge.
# The generator's bottom plate overhangs the capm by 0.93 um on x and 0.2 um on y, and its capm
# sits 0.73 um left of the cell's centre.
set rows {p n n p}
set cap_pitch [expr {$cap_side + $cap_gap}]
set plate_x [expr {$cap_side / 2.0 + 0.93}]
set plate_y [expr {$cap_side / 2.0 + 0.2}]
set cap_x [expr {$ring_x + 15.0 + $plate_x}]
set cap_left [expr {$cap_x - $plate_x}]
set cap_right [expr {$cap_x + $plate_x}]
set cap_top [expr {1.5 * $cap_pitch + $plate_y}]
set cap_bottom [expr {-$cap_top}]

set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w $cap_side
dict set params l $cap_side
foreach row {0 1 2 3} side $rows {
    set yc [expr {(1.5 - $row) * $cap_pitch}]
    place sky130_fd_pr__cap_mim_m3_1 ci$row $params $cap_x $yc
    set xv [expr {$cap_x - 0.73}]
    via 4 $xv $yc
    if {$side eq "p"} {
        rect metal3 [expr {$cap_left - 4.0}] [expr {$yc - $plate_y}] [expr {$cap_left + 0.06}] [expr {$yc + $plate_y}]
        rect metal5 [expr {$cap_left - 9.0}] [expr {$yc - 0.8}] [expr {$xv + 0.8}] [expr {$yc + 0.8}]
    } else {
        rect metal3 [expr {$cap_right - 0.06}] [expr {$yc - $plate_y}] [expr {$cap_right + 4.0}] [expr {$yc + $plate_y}]
        rect metal5 [expr {$xv - 0.8}] [expr {$yc - 0.8}] [expr {$cap_right + 9.0}] [expr {$yc + 0.8}]
    }
}
rect metal3 [expr {$cap_left - 4.0}] $cap_bottom [expr {$cap_left - 2.0}] $cap_top
rect metal3 [expr {$cap_right + 2.0}] $cap_bottom [expr {$cap_right + 4.0}] $cap_top

# SUMMING NODES TO THE TOP PLATES
# Their tracks run below the capacitor column, so that no plate sits over them.
set sum_y(p) [expr {min($ends_bottom, $cap_bottom - 2.0)}]
set sum_y(n) [expr {$sum_y(p) - 2.0 * $track_pitch}]
foreach {chain first last} $chain_ends {
    stub $last $sum_y([string index $chain end]) -1
}
foreach side {p n} bar [list [expr {$cap_left - 7.5}] [expr {$cap_right + 7.5}]] {
    set ys $sum_y($side)
    set xs [expr {$side eq "p" ? $bar - 4.0 : $bar + 4.0}]
    set columns {}
    foreach {chain first last} $chain_ends {
        if {[string index $chain end] eq $side} { lappend columns $last }
    }
    set x_first [column_x [lindex [lsort -integer $columns] 0]]
    rect metal2 $x_first [expr {$ys - 0.15}] $xs [expr {$ys + 0.15}]
    via 2 $xs $ys
    rect metal3 [expr {$xs - 0.4}] [expr {$ys - 0.4}] [expr {$xs + 0.4}] [expr {$ys + 0.4}]
    via 3 $xs $ys
    via 4 $xs $ys
    rect metal5 [expr {min($xs, $bar) - 0.8}] [expr {$ys - 0.8}] [expr {max($xs, $bar) + 0.8}] [expr {$ys + 0.8}]
    rect metal5 [expr {$bar - 1.5}] [expr {$ys - 0.8}] [expr {$bar + 1.5}] $cap_top
}

# PORTS
port_pin sump metal5 [expr {$cap_left - 7.5}] [expr {$cap_top - 1.0}] 1.6
port_pin sumn metal5 [expr {$cap_right + 7.5}] [expr {$cap_top - 1.0}] 1.6
port_pin outp metal3 [expr {$cap_left - 3.0}] [expr {$cap_top - 1.0}] 1.0
port_pin outn metal3 [expr {$cap_right + 3.0}] [expr {$cap_top - 1.0}] 1.0

select top cell
gds write int2_rc.gds
quit -noprompt
