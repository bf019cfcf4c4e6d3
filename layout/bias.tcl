load bias
snap internal
drc off
source [file join [file dirname [info script]] draw.tcl]

# SIZES
# Mirror widths are a finger's (um). Each mirror device is four fingers, so the schematic's W
# is four times the finger width.
set pmirror_w 2        ;# MP0, MP1, MP2
set pmirror_l 2
set nmirror_w 1        ;# MN0, MN1
set nmirror_l 2
set pin_switch_w 4     ;# MSI
set divider_switch_w 4 ;# MSV
set gate_switch_w 1    ;# MSD, MSP
set inverter_nw 1      ;# MIN
set inverter_pw 2      ;# MIP
set switch_l 0.15
set pull_up_l 0.18       ;# MSP, for its leakage into pgate
set divider_l 243.58   ;# Rcm*, one 56.4k unit at 1.41 um
set divider_units 16
set divider_pitch 1.89 ;# the generator's pitch at 1.41 um
set vcm_tap 8          ;# units between vrefp and the vcm tap
set cap_side 22        ;# Ccm

# SPACING
set gap 2.0            ;# between device rings in a row
set track_pitch 0.8
set margin 1.5         ;# row to channel

# A pin is a stub from (x, y) to its net's track in a channel, on metal2 up from a device
# below the channel ("up"), on metal2 down from a resistor above it ("drop") or on metal4
# down from a capacitor above it ("down").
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

# A transistor with its ring tied by metal1 on the left. gates lists the net of each finger and
# contacts the net of each source/drain strip, one more than the fingers. A "small" device has
# its first strip tied to the ring. A "switch" takes both strips out, the second from its
# lower end, because strips 0.44 um apart have no room for two vias side by side. Both take
# the gate out to the right.
proc mos {name model w l x contacts gates {style normal}} {
    global row_y row_top right_edge gap
    set nf [llength $gates]
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p viagl 100
    box values [um $x] [um $row_y] [um $x] [um $row_y]
    magic::gencell sky130::$model $name {*}$p
    lassign [extent $name] bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set top [expr {2 * $cy - $row_y}]
    set right [expr {2 * $cx - $x}]
    set gate_y [expr {$cy + $w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    set ring [expr {[string match *pfet* $model] ? "vdd" : "vss"}]

    set pitch [expr {$l + 0.29}]
    set strips {}
    set fingers {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        lappend fingers [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
    }

    set k 0
    foreach xk $strips net $contacts {
        if {$style eq "small" && $k == 0} {
            rect metal1 $x [expr {$cy - 0.1}] $xk [expr {$cy + 0.1}]
        } elseif {$style eq "switch" && $k == 1} {
            set yk [expr {$cy - $w / 2.0 + 0.13}]
            via 1 $xk $yk
            pin $net $xk $yk
        } else {
            set yk [expr {$cy + $w / 2.0 - 0.13}]
            via 1 $xk $yk
            pin $net $xk $yk
        }
        incr k
    }

    if {$style ne "normal"} {
        # the unused lower gate contact is too small alone for met1.6
        set yb [expr {2 * $cy - $gate_y}]
        rect metal1 [expr {$cx - 0.25}] [expr {$yb - 0.115}] [expr {$cx + 0.25}] [expr {$yb + 0.115}]
        set xg [expr {$right + 0.6}]
        rect metal1 $cx [expr {$gate_y - 0.115}] $xg [expr {$gate_y + 0.115}]
        via 1 $xg $gate_y
        pin [lindex $gates 0] $xg $gate_y
        set right [expr {$right + 0.8}]
    } else {
        foreach xj $fingers net $gates {
            via 1 $xj $gate_y
            pin $net $xj $gate_y
        }
    }

    via 1 $x [expr {$top - 0.6}]
    pin $ring $x [expr {$top - 0.6}]

    set row_top [expr {max($row_top, $top)}]
    set right_edge [expr {max($right_edge, $right)}]
    return [expr {$right + $gap}]
}

# A MIM capacitor whose top plate and bottom-plate strip (metal4) both drop to the channel
# below. The top plate is the first net.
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

# CHANNELS
# Devices keep to metal1. Stubs run on metal2 (metal4 from the capacitor), the tracks in the
# channel above each row on metal3, and the trunks that join channels on metal4 right of the
# devices. Every net with a pin in a channel gets one track there. The extra nets come from
# devices above that drop into the channel, and take its upper tracks, so that no stub from
# above meets one from below.
set tracks [dict create]
proc close_row {{extra {}}} {
    global pins channel row_y row_top tracks track_pitch margin
    set nets {}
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
        dict set tracks $channel $net [expr {$base + 0.5 + $i * $track_pitch}]
        incr i
    }
    set row_y [expr {$base + [llength $nets] * $track_pitch + 0.2 + $margin}]
    set row_top $row_y
    incr channel
}

# NMOS ROW
# MN0 and MN1 in ABBA pairs around shared drains, a dummy finger at each end; then the
# power-down switches and the pd inverter's NMOS.
set contacts {vss vss idiode vss pgate vss pgate vss idiode vss vss}
set gates [concat vss [lrepeat 8 idiode] vss]
set x [mos XNMIRROR sky130_fd_pr__nfet_01v8 $nmirror_w $nmirror_l 0.0 $contacts $gates]
set x [mos XMSI sky130_fd_pr__nfet_01v8 $pin_switch_w $switch_l $x {ibias idiode} {pdb} switch]
set x [mos XMSV sky130_fd_pr__nfet_01v8 $divider_switch_w $switch_l $x {vrefn divider_low} {pdb} switch]
set x [mos XMSD sky130_fd_pr__nfet_01v8 $gate_switch_w $switch_l $x {vss idiode} {pd} small]
set x [mos XMIN sky130_fd_pr__nfet_01v8 $inverter_nw $switch_l $x {vss pdb} {pd} small]
close_row

# PMOS ROW
# MP1, MP0 and MP2 mirrored about the row's centre in pairs around shared drains, so all
# three share one centroid, a dummy finger at each end; then the pull-up and the inverter's
# PMOS.
set contacts {vdd vdd ib_ota1 vdd pgate vdd ib_ota2 vdd ib_ota2 vdd pgate vdd ib_ota1 vdd vdd}
set gates [concat vdd [lrepeat 12 pgate] vdd]
set x [mos XPMIRROR sky130_fd_pr__pfet_01v8 $pmirror_w $pmirror_l 0.0 $contacts $gates]
set x [mos XMSP sky130_fd_pr__pfet_01v8 $gate_switch_w $pull_up_l $x {vdd pgate} {pdb} small]
set x [mos XMIP sky130_fd_pr__pfet_01v8 $inverter_pw $switch_l $x {vdd pdb} {pd} small]
close_row {vss vrefp vcm divider_low}

# DIVIDER
# One generator row: a dummy at each end, then the chain from vrefp at the left to the
# power-down switch at the right. Neighbours join on metal1 at alternate ends, and vcm is
# taken from the joint after vcm_tap units, at the row's centre. Ccm sits beside the row's
# foot, and its plates drop to the channel below.
set units [expr {$divider_units + 2}]
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l $divider_l
dict set params nx $units
dict set params viagl 100
dict set params viagr 100
box values [um 0.0] [um $row_y] [um 0.0] [um $row_y]
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 XDIVIDER {*}$params
lassign [extent XDIVIDER] bx1 by1 bx2 by2
set cx [expr {($bx1 + $bx2) / 2.0}]
set cy [expr {($by1 + $by2) / 2.0}]
proc column_x {index} {
    global cx units divider_pitch
    return [expr {$cx + ($index - ($units - 1) / 2.0) * $divider_pitch}]
}
set head(1) [expr {$cy + $divider_l / 2.0 + 1.0}]
set head(-1) [expr {$cy - $divider_l / 2.0 - 1.0}]

for {set k 1} {$k < $divider_units} {incr k} {
    set side [expr {$k % 2 ? 1 : -1}]
    set y $head($side)
    rect metal1 [column_x $k] [expr {$y - 0.15}] [column_x [expr {$k + 1}]] [expr {$y + 0.15}]
    if {$k == $vcm_tap} {
        set xt [expr {([column_x $k] + [column_x [expr {$k + 1}]]) / 2.0}]
        via 1 $xt $y
        pin vcm $xt $y drop
    }
}
foreach column [list 1 $divider_units] net {vrefp divider_low} {
    set x [column_x $column]
    via 1 $x $head(-1)
    pin $net $x $head(-1) drop
}

# Both ends of each dummy go to the ring's metal1 beside it, and the left side to vss.
foreach column [list 0 [expr {$units - 1}]] edge [list $bx1 $bx2] {
    foreach side {1 -1} {
        rect metal1 [column_x $column] [expr {$head($side) - 0.15}] $edge [expr {$head($side) + 0.15}]
    }
}
via 1 $bx1 [expr {$by1 + 0.6}]
pin vss $bx1 [expr {$by1 + 0.6}] drop
set right_edge [expr {max($right_edge, $bx2)}]
set row_top [expr {max($row_top, $by2)}]
mim XCCM $cap_side [expr {$bx2 + $gap}] vcm vss

# WIRING
set ports {vdd vss ibias vrefp vrefn vcm ib_ota1 ib_ota2 pd pdb}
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
set trunk_x [dict create]
set x [expr {$right_edge + 2.0}]
foreach net [lsort [dict keys $channels_of]] {
    if {$net in {vdd vss}} continue
    if {[llength [dict get $channels_of $net]] > 1} {
        dict set trunk_x $net $x
        set x [expr {$x + $track_pitch}]
    }
}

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

# tracks, with their trunk, supply rail or port at the left edge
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
        set mark [expr {$net in $ports && $net ni {vdd vss} && $net ni $labelled}]
        if {$mark} {
            lappend labelled $net
            lappend xs $left_x
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$mark} {set x1 $left_x}
        rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
        if {$mark} {
            box values [um $x1] [um [expr {$ty - 0.2}]] [um [expr {$x1 + 0.6}]] [um [expr {$ty + 0.2}]]
            label $net c metal3
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

dict for {net xt} $trunk_x {
    set ys {}
    foreach c [dict get $channels_of $net] {lappend ys [dict get $tracks $c $net]}
    rect metal4 [expr {$xt - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$xt + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
foreach net {vss vdd} xt [list $vss_x $vdd_x] {
    rect metal2 [expr {$xt - 0.5}] -1.0 [expr {$xt + 0.5}] $row_top
    box values [um [expr {$xt - 0.5}]] [um -1.0] [um [expr {$xt + 0.5}]] [um 0.0]
    label $net c metal2
    port make [expr {[lsearch $ports $net] + 1}]
}

select top cell
gds write bias.gds
quit -noprompt
