load ota1
snap internal
source [file join [file dirname [info script]] draw.tcl]

# SIZES
# Widths are a finger's (um), and the schematic's W is the finger width times
# the count. Finger counts must stay even, because two fingers share a drain.
set pair_w 12          ;# M1, M2
set pair_l 3
set pair_slots 8       ;# two-finger groups a side, ABBA, even
set mirror_w 4         ;# MB, MF, MQA, MQB, MR
set mirror_l 8
set mb_fingers 10
set mf_fingers 8
set mq_fingers 2       ;# each of MQA and MQB
set tail_w 7           ;# MT, MTD
set tail_l 1
set mt_fingers 10
set error_w 4          ;# ME1, ME2
set error_l 1
set load_w 4           ;# ML1_*, ML2_*, MP1, MP2, MPS1
set load_l 8
set load_fingers 5
set cmload_w 7         ;# MD1, MD2
set cmload_l 2
set mirror_out_w 7     ;# MM, a finger
set mirror_out_l 2
set mirror_out_nf 2
set unit_w 1           ;# MU*, MUD*
set unit_l 8
set switch_w 1         ;# MSP*, MSN*
set switch_l 0.5
set inv_pw 1           ;# MIP*
set inv_nw 0.5         ;# MIN*
set inv_l 0.15
set pull_w 0.42        ;# MX*, the power-down pulls
set pull_l 0.15
set pull_up_l 0.18     ;# MXL, MXE, MXU, MXFP, MXFN: 40 times less leakage than 0.15

# second stage, sinks and passives
set m5_w 12            ;# M5, M6, a finger
set m5_l 1
set m5_nf 4
set m7_w 18            ;# M7, M8, a finger
set m7_l 0.5
set m7_nf 4
set mbs_w 4            ;# MBS, a finger
set mbs_l 8
set mbs_nf 4
set cc_side 29.31      ;# CC1, CC2: 1.82 pF with the fringe the extraction adds
set ca_side 20         ;# CA1, CA2
set cs_side 6          ;# CS1, CS2
set rz_l 3.5           ;# RZ1, RZ2, res_high_po_0p69
set rb_l 124.28        ;# RB1_*, RB2_*, res_high_po_0p35
set rb_units 4
set rs_l 174.06        ;# RS1_*, RS2_*, res_high_po_0p69
set rs_units 6
set re_l 149.79        ;# RE_*, res_high_po_0p35
set re_units 4

# SPACING
set gap 2.0            ;# between device rings in a row
set track_pitch 0.8
set margin 1.5         ;# row to channel

# DRAWING HELPERS
# A pin is a stub from (x, y) to its net's track in a channel, on metal2 up
# from a device below the channel ("up"), on metal2 down from a resistor
# above it ("drop") or on metal4 down from a capacitor above it ("down").
set pins {}
set channel 0
proc pin {net x y {dir up} {target -1}} {
    global pins channel
    if {$target < 0} {
        set target [expr {$dir eq "up" ? $channel : $channel - 1}]
    }
    lappend pins [list $target $net $x $y $dir]
}

set row_y 0.0
set row_top 0.0
set right_edge 0.0

# A transistor with one ring, its ring on the left tied by metal1. gates
# lists the net of each finger, contacts the net of each source/drain strip:
# one more than the fingers where neighbours share a strip, or two a finger
# where every finger has its own diffusion. A "small" device has its source
# strip tied to the ring and its gate taken out to the right, because its
# strips are too close for two stubs.
proc mos {name model w l x contacts gates {small 0}} {
    global row_y row_top right_edge gap
    set nf [llength $gates]
    set split [expr {[llength $contacts] == 2 * $nf}]
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p viagl 100
    if {$split} {dict set p doverlap 0}
    box values [um $x] [um $row_y] [um $x] [um $row_y]
    magic::gencell sky130::$model $name {*}$p
    lassign [extent $name] bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set top [expr {2 * $cy - $row_y}]
    set right [expr {2 * $cx - $x}]
    set gate_y [expr {$cy + $w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    set ring [expr {[string match *pfet* $model] ? "vdd" : "vss"}]

    set fingers {}
    set strips {}
    if {$split} {
        set pitch [expr {$l + 0.86}]
        for {set j 0} {$j < $nf} {incr j} {
            set xj [expr {$cx + ($j - ($nf - 1) / 2.0) * $pitch}]
            lappend fingers $xj
            lappend strips [expr {$xj - $l / 2.0 - 0.145}] [expr {$xj + $l / 2.0 + 0.145}]
        }
    } else {
        set pitch [expr {$l + 0.29}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        }
        for {set j 0} {$j < $nf} {incr j} {
            lappend fingers [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
        }
    }

    foreach xk $strips net $contacts {
        if {$small && $xk == [lindex $strips 0]} {
            rect metal1 $x [expr {$cy - 0.1}] $xk [expr {$cy + 0.1}]
            continue
        }
        set yk [expr {$cy + $w / 2.0 - 0.13}]
        via 1 $xk $yk
        pin $net $xk $yk
    }

    if {$small} {
        # the unused lower gate contact is too small alone for met1.6
        set yb [expr {2 * $cy - $gate_y}]
        rect metal1 [expr {$cx - 0.25}] [expr {$yb - 0.115}] [expr {$cx + 0.25}] [expr {$yb + 0.115}]
        set xg [expr {$right + 0.6}]
        rect metal1 $cx [expr {$gate_y - 0.115}] $xg [expr {$gate_y + 0.115}]
        via 1 $xg $gate_y
        pin [lindex $gates 0] $xg $gate_y
    } else {
        foreach xj $fingers net $gates {
            via 1 $xj $gate_y
            pin $net $xj $gate_y
        }
    }

    via 1 $x [expr {$top - 0.6}]
    pin $ring $x [expr {$top - 0.6}]

    set row_top [expr {max($row_top, $top)}]
    set right [expr {$right + ($small ? 0.8 : 0)}]
    set right_edge [expr {max($right_edge, $right)}]
    return [expr {$right + $gap}]
}

# A series chain of poly resistor bars, abutted so that their rings merge.
# Chains of unequal length are not abutted, because the rings' contact rows
# would then overlap off grid (licon.2). With a target channel the ends and
# the ring tie drop to it from the bottom, and an odd chain's far end drops
# from the top over its own bar. A single bar rises from both ends.
proc chain {name model l count x net_a net_b {target -1}} {
    global row_y row_top right_edge gap
    set bars {}
    for {set i 0} {$i < $count} {incr i} {
        set p [sky130::${model}_defaults]
        dict set p l $l
        if {$i == 0} {dict set p viagl 100}
        box values [um $x] [um $row_y] [um $x] [um $row_y]
        magic::gencell sky130::$model ${name}_[expr {$i + 1}] {*}$p
        lassign [extent ${name}_[expr {$i + 1}]] bx1 by1 bx2 by2
        set cx [expr {($bx1 + $bx2) / 2.0}]
        set cy [expr {($by1 + $by2) / 2.0}]
        lappend bars $cx
        set top [expr {2 * $cy - $row_y}]
        set row_top [expr {max($row_top, $top)}]
        if {$i == 0} {
            set y [expr {$target < 0 ? $top - 0.6 : $row_y + 0.6}]
            via 1 $x $y
            pin vss $x $y [expr {$target < 0 ? "up" : "drop"}] $target
        }
        set x [expr {2 * $cx - $x}]
    }
    set y_top [expr {$cy + $l / 2.0 + 1.0}]
    set y_bottom [expr {$cy - $l / 2.0 - 1.0}]
    if {$count == 1} {
        set xa [expr {$cx - 0.4}]
        set xb [expr {$cx + 0.4}]
        rect metal1 $cx [expr {$y_top - 0.15}] $xa [expr {$y_top + 0.15}]
        rect metal1 $cx [expr {$y_bottom - 0.15}] $xb [expr {$y_bottom + 0.15}]
        via 1 $xa $y_top
        via 1 $xb $y_bottom
        pin $net_a $xa $y_top
        pin $net_b $xb $y_bottom
    } else {
        for {set i 0} {$i < $count - 1} {incr i} {
            set y [expr {$i % 2 ? $y_bottom : $y_top}]
            rect metal1 [lindex $bars $i] [expr {$y - 0.15}] [lindex $bars $i+1] [expr {$y + 0.15}]
        }
        set y_end [expr {$count % 2 ? $y_top : $y_bottom}]
        via 1 [lindex $bars 0] $y_bottom
        via 1 [lindex $bars end] $y_end
        pin $net_a [lindex $bars 0] $y_bottom drop $target
        pin $net_b [lindex $bars end] $y_end drop $target
    }
    set right_edge [expr {max($right_edge, $x)}]
    return [expr {$x + $gap}]
}

# A MIM capacitor whose top plate and bottom-plate strip (metal4) both drop
# to the channel below. The top plate is the first net.
proc mim {name side x top_net bottom_net} {
    global row_y row_top right_edge gap
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $side
    dict set p l $side
    box values [um $x] [um $row_y] [um $x] [um $row_y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    set y [expr {$row_y + 0.6}]
    pin $top_net [expr {$x + 0.2 + $side / 2.0}] $y down
    pin $bottom_net [expr {$x + $side + 1.6}] $y down
    set right [expr {$x + $side + 1.86}]
    set row_top [expr {max($row_top, $row_y + $side + 0.4)}]
    set right_edge [expr {max($right_edge, $right)}]
    return [expr {$right + $gap}]
}

# Two single-finger pulls drawn as mirror images about the via of their
# shared gate, sources outward and tied to the rings, so that the two nodes
# of a matched pair see equal devices and equal wiring.
proc pull_pair {name_a name_b model w l x net_a net_b gate} {
    global row_y row_top right_edge gap
    set ring [expr {[string match *pfet* $model] ? "vdd" : "vss"}]
    set pitch [expr {$l + 0.29}]
    set centres {}
    foreach name [list $name_a $name_b] net [list $net_a $net_b] side {l r} {
        set p [sky130::${model}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf 1
        dict set p viag$side 100
        box values [um $x] [um $row_y] [um $x] [um $row_y]
        magic::gencell sky130::$model $name {*}$p
        lassign [extent $name] bx1 by1 bx2 by2
        set cx [expr {($bx1 + $bx2) / 2.0}]
        set cy [expr {($by1 + $by2) / 2.0}]
        set top [expr {2 * $cy - $row_y}]
        set right [expr {2 * $cx - $x}]
        set gate_y [expr {$cy + $w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
        set outward [expr {$side eq "l" ? -1 : 1}]
        set outer [expr {$side eq "l" ? $x : $right}]

        rect metal1 $outer [expr {$cy - 0.1}] [expr {$cx + $outward * $pitch / 2.0}] [expr {$cy + 0.1}]
        set xd [expr {$cx - $outward * $pitch / 2.0}]
        set yd [expr {$cy + $w / 2.0 - 0.13}]
        via 1 $xd $yd
        pin $net $xd $yd
        set yb [expr {2 * $cy - $gate_y}]
        rect metal1 [expr {$cx - 0.25}] [expr {$yb - 0.115}] [expr {$cx + 0.25}] [expr {$yb + 0.115}]
        via 1 $outer [expr {$top - 0.6}]
        pin $ring $outer [expr {$top - 0.6}]

        lappend centres $cx
        if {$side eq "l"} {set axis [expr {$right + $gap / 2.0}]}
        set x [expr {$right + $gap}]
    }

    rect metal1 [lindex $centres 0] [expr {$gate_y - 0.115}] [lindex $centres 1] [expr {$gate_y + 0.115}]
    via 1 $axis $gate_y
    pin $gate $axis $gate_y
    set row_top [expr {max($row_top, $top)}]
    set right_edge [expr {max($right_edge, $right)}]
    return [expr {$right + $gap}]
}

# CHANNELS
# Devices keep to metal1. Stubs run on metal2 (metal4 from capacitors),
# the tracks in the channel above each row on metal3, and the trunks that
# join channels on metal4 right of the devices, so wires cross only on
# different layers. Every net with a pin in a channel gets one track there.
# The extra nets come from devices above that drop into the channel, and
# the nets in first take the lowest tracks in that order, where "-" leaves
# a track empty to keep matched nets apart.
set tracks [dict create]
proc close_row {{extra {}} {first {}}} {
    global pins channel row_y row_top tracks track_pitch margin
    set nets $first
    foreach p $pins {
        lassign $p c net
        if {$c == $channel && $net ni $nets} {lappend nets $net}
    }
    foreach net $extra {
        if {$net ni $nets} {lappend nets $net}
    }
    set base [expr {$row_top + $margin}]
    set i 0
    foreach net $nets {
        if {$net ne "-"} {
            dict set tracks $channel $net [expr {$base + 0.5 + $i * $track_pitch}]
        }
        incr i
    }
    set row_y [expr {$base + [llength $nets] * $track_pitch + 0.2 + $margin}]
    set row_top $row_y
    incr channel
}

# MIRROR ROWS
# The ibias mirror fingers in two rows: two-finger groups share a drain,
# sources at vss between them, the trim feed alone at the right end.
proc mirror_groups {lb copy ib} {
    set left [expr {$lb / 2}]
    return [concat [lrepeat $left load_bias] $copy [lrepeat $ib ibias] \
        [lrepeat [expr {$lb - $left}] load_bias]]
}
set lb_a [expr {$mf_fingers / 4}]
set ib_a [expr {$mb_fingers / 4}]
set rows [list \
    [mirror_groups $lb_a [lrepeat [expr {$mq_fingers / 2}] cm_source_p] $ib_a] \
    [concat [mirror_groups [expr {$mf_fingers / 2 - $lb_a}] \
        [lrepeat [expr {$mq_fingers / 2}] cm_source_n] [expr {$mb_fingers / 2 - $ib_a}]] unit_bias]]
set i 0
foreach groups $rows {
    set contacts {}
    foreach net $groups {lappend contacts vss $net}
    if {[lindex $contacts end] ne "unit_bias"} {lappend contacts vss}
    mos XMIRROR$i sky130_fd_pr__nfet_01v8 $mirror_w $mirror_l 0.0 $contacts \
        [lrepeat [expr {[llength $contacts] - 1}] ibias]
    incr i
    close_row
}

# NMOS ROW
set contacts {}
for {set i 0} {$i < $mt_fingers / 2} {incr i} {lappend contacts vss tail}
lappend contacts vss cm_gate
set x [mos XTAIL sky130_fd_pr__nfet_01v8 $tail_w $tail_l 0.0 $contacts \
    [lrepeat [expr {$mt_fingers + 1}] cm_gate]]
set x [mos XME1 sky130_fd_pr__nfet_01v8_lvt $error_w $error_l $x {cm_dummy cm_source_p} {cm_sense}]
set x [mos XME2 sky130_fd_pr__nfet_01v8_lvt $error_w $error_l $x {cm_error cm_source_n} {vcm}]

# second stage sinks
set contacts {vss}
for {set i 0} {$i < $mbs_nf / 2} {incr i} {lappend contacts sink_bias vss}
set x [mos XMBS sky130_fd_pr__nfet_01v8 $mbs_w $mbs_l $x $contacts [lrepeat $mbs_nf sink_bias]]
foreach {name out gate} {XM7 outp sink_p XM8 outn sink_n} {
    set contacts {vss}
    for {set i 0} {$i < $m7_nf / 2} {incr i} {lappend contacts $out vss}
    set x [mos $name sky130_fd_pr__nfet_01v8 $m7_w $m7_l $x $contacts [lrepeat $m7_nf $gate]]
}

# power-down pulls to vss
foreach {name net} {XMXI ibias XMXT cm_gate XMXS sink_bias} {
    set x [mos $name sky130_fd_pr__nfet_01v8 $pull_w $pull_l $x [list vss $net] {pd} 1]
}
set x [pull_pair XMXOP XMXON sky130_fd_pr__nfet_01v8 $pull_w $pull_l $x outp outn pd]

# pd and ibias take low tracks, so that sink_n keeps the top track with no
# neighbour above it.
close_row {} {outp - outn pd ibias}

# INPUT PAIR
# ABBA groups of two fingers around each drain, a dummy finger at each end
set contacts {tail tail}
set gates {tail}
for {set i 0} {$i < 2 * $pair_slots} {incr i} {
    if {$i % 4 == 0 || $i % 4 == 3} {
        lappend contacts first_p tail
        lappend gates inp inp
    } else {
        lappend contacts first_n tail
        lappend gates inn inn
    }
}
lappend contacts tail
lappend gates tail
mos XPAIR sky130_fd_pr__nfet_01v8_lvt $pair_w $pair_l 0.0 $contacts $gates
close_row {} {inp - inn vss tail first_p - first_n}

# PMOS ROW
# Loads interdigitated: first_p takes the left end drain, first_n the right.
set contacts {}
for {set i 0} {$i <= $load_fingers} {incr i} {
    lappend contacts [expr {$i % 2 ? "first_n" : "first_p"}]
    if {$i < $load_fingers} {lappend contacts vdd}
}
set x [mos XLOAD sky130_fd_pr__pfet_01v8 $load_w $load_l 0.0 $contacts \
    [lrepeat [expr {2 * $load_fingers}] load_bias]]
set x [mos XLBIAS sky130_fd_pr__pfet_01v8 $load_w $load_l $x {sink_bias vdd load_bias vdd} \
    {load_bias load_bias load_bias}]
set x [mos XMD1 sky130_fd_pr__pfet_01v8_lvt $cmload_w $cmload_l $x {cm_dummy vdd} {cm_dummy}]
set x [mos XMD2 sky130_fd_pr__pfet_01v8_lvt $cmload_w $cmload_l $x {cm_error vdd} {cm_error}]
set contacts {cm_gate}
for {set i 0} {$i < $mirror_out_nf / 2} {incr i} {lappend contacts vdd cm_gate}
set x [mos XMM sky130_fd_pr__pfet_01v8_lvt $mirror_out_w $mirror_out_l $x $contacts \
    [lrepeat $mirror_out_nf cm_error]]
foreach {name out gate} {XM5 outp first_p XM6 outn first_n} {
    set contacts {vdd}
    for {set i 0} {$i < $m5_nf / 2} {incr i} {lappend contacts $out vdd}
    set x [mos $name sky130_fd_pr__pfet_01v8_lvt $m5_w $m5_l $x $contacts [lrepeat $m5_nf $gate]]
}
close_row {} {first_p - first_n - outp - outn}

# TRIM SWITCHES
# Each bit's steering pair with its inverter, the nulling resistors, then the
# power-down pulls to vdd. The pulls sit here and not in the PMOS row, which
# would then be the widest row and move every trunk further out.
set x 0.0
for {set k 0} {$k < 5} {incr k} {
    set x [mos XMSP$k sky130_fd_pr__pfet_01v8_lvt $switch_w $switch_l $x [list first_p unit$k] [list trim${k}_b]]
    set x [mos XMSN$k sky130_fd_pr__pfet_01v8_lvt $switch_w $switch_l $x [list first_n unit$k] [list trim$k]]
    set x [mos XMIP$k sky130_fd_pr__pfet_01v8 $inv_pw $inv_l $x [list vdd trim${k}_b] [list trim$k] 1]
    set x [mos XMIN$k sky130_fd_pr__nfet_01v8 $inv_nw $inv_l $x [list vss trim${k}_b] [list trim$k] 1]
}
set x [chain XRZ1 sky130_fd_pr__res_high_po_0p69 $rz_l 1 $x first_p zero_p]
set x [chain XRZ2 sky130_fd_pr__res_high_po_0p69 $rz_l 1 $x first_n zero_n]
foreach {name net} {XMXL load_bias XMXE cm_error XMXU unit_bias} {
    set x [mos $name sky130_fd_pr__pfet_01v8 $pull_w $pull_up_l $x [list vdd $net] {pdb} 1]
}
set x [pull_pair XMXFP XMXFN sky130_fd_pr__pfet_01v8 $pull_w $pull_up_l $x first_p first_n pdb]
close_row {zero_p outp sink_p cm_sense outn sink_n zero_n} {first_p - first_n}

# CAPACITORS
# Both plates drop to the channel below, so that first_p and first_n stay
# on the rows around the pair.
set x [mim XCC1 $cc_side 0.0 zero_p outp]
set x [mim XCA1 $ca_side $x sink_p first_p]
set x [mim XCS1 $cs_side $x cm_sense outp]
set x [mim XCS2 $cs_side $x cm_sense outn]
set x [mim XCA2 $ca_side $x sink_n first_n]
set x [mim XCC2 $cc_side $x zero_n outn]
set resistor_channel $channel
close_row {vss outp cm_sense cm_source_p cm_source_n outn sink_bias sink_p sink_n}

# TRIM ARRAY
# Seven rows of eight units between dummy rows, a dummy at each row end.
# Every unit has its own diffusion, source left and drain right. Each bit
# is symmetric about the array's centre, where the always-on unit (first_n)
# and bit 0 sit, and the diode fingers (unit_bias) fill the outside.
set array {
    {unit_bias unit_bias unit_bias unit_bias unit_bias unit_bias unit_bias unit_bias}
    {unit_bias unit4 unit4 unit3 unit3 unit4 unit4 unit_bias}
    {unit_bias unit4 unit3 unit2 unit2 unit3 unit4 unit_bias}
    {unit4 unit4 unit1 first_n unit0 unit1 unit4 unit4}
    {unit_bias unit4 unit3 unit2 unit2 unit3 unit4 unit_bias}
    {unit_bias unit4 unit4 unit3 unit3 unit4 unit4 unit_bias}
    {unit_bias unit_bias unit_bias unit_bias unit_bias unit_bias unit_bias unit_bias}
}
set columns [expr {[llength [lindex $array 0]] + 2}]
set dummy_row [list [lrepeat [expr {2 * $columns}] vdd] [lrepeat $columns vdd]]
set rows [list $dummy_row]
foreach r $array {
    set contacts {vdd vdd}
    foreach net $r {lappend contacts vdd $net}
    lappend contacts vdd vdd
    lappend rows [list $contacts [concat vdd [lrepeat [llength $r] unit_bias] vdd]]
}
lappend rows $dummy_row
set array_y $row_y
set i 0
foreach r $rows {
    set array_x [mos XUNIT$i sky130_fd_pr__pfet_01v8 $unit_w $unit_l 0.0 {*}$r]
    incr i
    close_row {} [expr {"first_n" in [lindex $r 0] ? {first_n -} : {}}]
}

# RESISTORS
# Beside the array and taller than it. Only the array's metal3 tracks cross
# them, and their ends drop to the channel above the capacitors.
set row_y $array_y
set x [chain XRS1 sky130_fd_pr__res_high_po_0p69 $rs_l $rs_units $array_x outp cm_sense $resistor_channel]
set x [chain XRE sky130_fd_pr__res_high_po_0p35 $re_l $re_units $x cm_source_p cm_source_n $resistor_channel]
set x [chain XRS2 sky130_fd_pr__res_high_po_0p69 $rs_l $rs_units $x outn cm_sense $resistor_channel]
set x [chain XRB1 sky130_fd_pr__res_high_po_0p35 $rb_l $rb_units $x sink_bias sink_p $resistor_channel]
set x [chain XRB2 sky130_fd_pr__res_high_po_0p35 $rb_l $rb_units $x sink_bias sink_n $resistor_channel]
set row_y [expr {$row_top + $margin}]

# WIRING
set ports {vdd vss inp inn outp outn vcm ibias trim4 trim3 trim2 trim1 trim0 pd pdb}
set right_ports {inp inn outp outn}
set left_ports {vcm ibias trim4 trim3 trim2 trim1 trim0 pd pdb}
set probes {tail cm_gate cm_sense cm_error}
set vss_x -3.0
set vdd_x -4.5
set left_x -6.0

# nets on more than one channel get a metal4 trunk right of the devices
set channels_of [dict create]
foreach c [dict keys $tracks] {
    foreach net [dict keys [dict get $tracks $c]] {
        dict lappend channels_of $net $c
    }
}
set matched {first_p first_n outp outn sink_p sink_n zero_p zero_n cm_source_p cm_source_n}
set trunk_x [dict create]
set x [expr {$right_edge + 2.0}]
foreach net [concat $matched [lsort [dict keys $channels_of]]] {
    if {$net in {vdd vss} || [dict exists $trunk_x $net]} continue
    if {[llength [dict get $channels_of $net]] > 1} {
        dict set trunk_x $net $x
        set x [expr {$x + ($net in $matched ? 2 : 1) * $track_pitch}]
    }
}
set right_x [expr {$x + 1.5}]

# stubs
set spans [dict create]
foreach p $pins {
    lassign $p c net x y dir
    set ty [dict get $tracks $c $net]
    if {$dir ne "down"} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
        via 2 $x $ty
    } else {
        rect metal4 [expr {$x - 0.2}] $ty [expr {$x + 0.2}] $y
        via 3 $x $ty
    }
    dict lappend spans $c,$net $x
}

# tracks, with their trunk, supply or edge
set labelled {}
dict for {c nets} $tracks {
    dict for {net ty} $nets {
        set xs [dict get $spans $c,$net]
        if {[dict exists $trunk_x $net]} {
            set xt [dict get $trunk_x $net]
            lappend xs $xt
            via 3 $xt $ty
        }
        if {$net eq "vss"} {lappend xs $vss_x; via 2 $vss_x $ty}
        if {$net eq "vdd"} {lappend xs $vdd_x; via 2 $vdd_x $ty}
        set edge {}
        set mark 0
        if {$net ni $labelled && ($net in $right_ports || $net in $left_ports || $net in $probes)} {
            lappend labelled $net
            set mark 1
            if {$net in $right_ports} {set edge $right_x}
            if {$net in $left_ports} {set edge $left_x}
            if {$edge ne ""} {lappend xs $edge}
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$edge ne ""} {
            if {$edge == $left_x} {set x1 $left_x} else {set x2 $right_x}
        }
        rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
        if {$mark} {
            if {$edge eq "" || $edge == $left_x} {
                box values [um $x1] [um [expr {$ty - 0.2}]] [um [expr {$x1 + 0.6}]] [um [expr {$ty + 0.2}]]
            } else {
                box values [um [expr {$x2 - 0.6}]] [um [expr {$ty - 0.2}]] [um $x2] [um [expr {$ty + 0.2}]]
            }
            label $net c metal3
            if {$net in $ports} {port make [expr {[lsearch $ports $net] + 1}]}
        }
    }
}

# trunks, the two of a matched pair over the same span
dict for {net xt} $trunk_x {
    set ys {}
    set i [lsearch $matched $net]
    set both [expr {$i < 0 ? [list $net] : [lrange $matched [expr {$i & ~1}] [expr {$i | 1}]]}]
    foreach n $both {
        if {![dict exists $trunk_x $n]} continue
        foreach c [dict get $channels_of $n] {lappend ys [dict get $tracks $c $n]}
    }
    rect metal4 [expr {$xt - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$xt + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
foreach net {vss vdd} xt [list $vss_x $vdd_x] {
    rect metal2 [expr {$xt - 0.5}] -1.0 [expr {$xt + 0.5}] $row_y
    box values [um [expr {$xt - 0.5}]] [um -1.0] [um [expr {$xt + 0.5}]] [um 0.0]
    label $net c metal2
    port make [expr {[lsearch $ports $net] + 1}]
}

gds write ota1.gds
quit -noprompt
