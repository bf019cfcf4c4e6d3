load comp
snap internal
drc off
source [file join [file dirname [info script]] draw.tcl]

# SIZES
# Widths are a finger's (um). XM3 to XM6 are each drawn as two parallel halves of half the
# schematic's W, so that every cross-coupled pair can sit in common centroid. LVS merges the
# halves back to W = 3.
set pair_w 3            ;# XM1, XM2: four fingers each, in two halves of two
set pair_l 0.5
set tail_w 2            ;# XM0
set tail_l 0.15
set cross_w 1.5         ;# XM3 to XM6, a half
set cross_l 0.3
set reset_w 0.5         ;# XM7 to XM10
set reset_l 0.15
set inverter_nw 0.42    ;# XMN11 to XMN14
set nand_nw 0.84        ;# XMN15a/b, XMN16a/b
set logic_pw 0.84       ;# every XMP of the inverters and the latch
set logic_nl 0.15
set logic_pl 0.18

# SPACING
set gap 2.0             ;# between device rings in a row
set track_pitch 0.8
set margin 1.5          ;# row to channel

# A pin is a stub from (x, y) to its net's track in a channel, on metal2 up from a device
# below the channel ("up") or down from a device above it ("drop").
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
set left_edge 0.0

# DEVICE
# A transistor with one ring, placed with its left ring edge at x ({left x}) or centred on x
# ({centre x}). gates lists the net of each finger, contacts the net of each source/drain
# strip: one more than the fingers where neighbours share a strip, or two a finger where every
# finger has its own diffusion. rings names the sides whose ring metal1 is tied to the supply.
# A "small" device has its first strip tied to the left ring and its gate taken out to the
# right, because its strips are too close for two stubs; "flipped" is its mirror image. A
# "switch" takes its second strip out from the lower end instead. The nets in drop, and the
# gates or ring ties where drop holds "gates" or "rings", leave from the lower end to the
# channel below. Where every finger has its own diffusion, a finger whose gate is on the
# ring's net is a dummy and is tied to the ring beside it in metal1.
proc mos {name model w l at contacts gates {style normal} {rings left} {drop {}}} {
    global row_y row_top right_edge left_edge
    set nf [llength $gates]
    set split [expr {[llength $contacts] == 2 * $nf}]
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach side $rings {dict set p [expr {$side eq "left" ? "viagl" : "viagr"}] 100}
    if {$split} {dict set p doverlap 0}
    lassign $at mode xa
    box values [um $xa] [um $row_y] [um $xa] [um $row_y]
    magic::gencell sky130::$model $name {*}$p
    lassign [extent $name] bx1 by1 bx2 by2
    set offset [expr {($bx1 + $bx2) / 2.0 - $xa}]
    if {$mode eq "centre"} {
        select cell $name
        move [um [expr {-$offset}]] 0
        select clear
        lassign [extent $name] bx1 by1 bx2 by2
    }
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set x [expr {$cx - $offset}]
    set right [expr {2 * $cx - $x}]
    set top [expr {2 * $cy - $row_y}]
    set gate_y [expr {$cy + $w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    set gate_low [expr {2 * $cy - $gate_y}]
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

    # dummies
    set tied {}
    if {$split} {
        set j 0
        foreach xj $fingers net $gates {
            if {$net eq $ring} {
                set xr [expr {$xj < $cx ? $x : $right}]
                lassign [lrange $strips [expr {2 * $j}] [expr {2 * $j + 1}]] strip_left strip_right
                set xs [expr {$xj < $cx ? $strip_right : $strip_left}]
                rect metal1 $xr [expr {$cy - 0.1}] $xs [expr {$cy + 0.1}]
                rect metal1 $xr [expr {$gate_low - 0.115}] $xj [expr {$gate_low + 0.115}]
                lappend tied $j
            }
            incr j
        }
    }

    set last [expr {[llength $strips] - 1}]
    set k -1
    foreach xk $strips net $contacts {
        incr k
        if {$split && ($k / 2) in $tied} continue
        if {$net in $drop} {
            set yk [expr {$cy - $w / 2.0 + 0.13}]
            via 1 $xk $yk
            pin $net $xk $yk drop
        } elseif {$style eq "small" && $k == 0} {
            rect metal1 $x [expr {$cy - 0.1}] $xk [expr {$cy + 0.1}]
        } elseif {$style eq "flipped" && $k == $last} {
            rect metal1 $xk [expr {$cy - 0.1}] $right [expr {$cy + 0.1}]
        } elseif {$style eq "switch" && $k == 1} {
            set yk [expr {$cy - $w / 2.0 + 0.13}]
            via 1 $xk $yk
            pin $net $xk $yk
        } else {
            set yk [expr {$cy + $w / 2.0 - 0.13}]
            via 1 $xk $yk
            pin $net $xk $yk
        }
    }

    # a gate contact without a via is too small alone for met1.6
    foreach xj $fingers {
        foreach yg [list $gate_low $gate_y] {
            rect metal1 [expr {$xj - 0.25}] [expr {$yg - 0.115}] [expr {$xj + 0.25}] [expr {$yg + 0.115}]
        }
    }
    if {$style eq "normal"} {
        set j 0
        foreach xj $fingers net $gates {
            if {$j ni $tied} {
                if {"gates" in $drop} {
                    via 1 $xj $gate_low
                    pin $net $xj $gate_low drop
                } else {
                    via 1 $xj $gate_y
                    pin $net $xj $gate_y
                }
            }
            incr j
        }
    } else {
        set xg [expr {$style eq "flipped" ? $x - 0.6 : $right + 0.6}]
        rect metal1 $cx [expr {$gate_y - 0.115}] $xg [expr {$gate_y + 0.115}]
        via 1 $xg $gate_y
        pin [lindex $gates 0] $xg $gate_y
    }

    foreach side $rings {
        set xr [expr {$side eq "left" ? $x : $right}]
        if {"rings" in $drop} {
            via 1 $xr [expr {$row_y + 0.6}]
            pin $ring $xr [expr {$row_y + 0.6}] drop
        } else {
            via 1 $xr [expr {$top - 0.6}]
            pin $ring $xr [expr {$top - 0.6}]
        }
    }

    set row_top [expr {max($row_top, $top)}]
    set left_edge [expr {min($left_edge, $x - ($style eq "flipped" ? 0.8 : 0))}]
    set right [expr {$right + ($style in {small switch} ? 0.8 : 0)}]
    set right_edge [expr {max($right_edge, $right)}]
    return $right
}

# CHANNELS
# Devices keep to metal1. Stubs run on metal2, the tracks in the channel above each row on
# metal3, and the trunks that join channels on metal4. Every net with a pin in a channel gets
# one track there, and the nets in first take the lowest tracks in that order, where "-"
# leaves a track empty and "vdd+" or "vss+" is a second supply track that only shields. The
# latch's tracks read the same from either end with inp, dl and ol exchanged for inn, dr and
# or, so that every net has the mirror image of its partner's neighbours. A track beside
# only one net of a pair gave more than 40 mV of offset.
set tracks [dict create]
proc close_row {{first {}}} {
    global pins channel row_y row_top tracks track_pitch margin
    set nets $first
    foreach p $pins {
        lassign $p c net
        if {$c == $channel && $net ni $nets} {lappend nets $net}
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

# TAIL
mos XM0 sky130_fd_pr__nfet_01v8 $tail_w $tail_l {centre 0} {vss tail} {clk} small

# The pair drops its gates, tail and ring ties into this channel. clk runs between inp and
# inn, and tail on top keeps every tail stub short and beside both inputs alike.
close_row {vss inn clk inp tail}

# INPUT PAIR
# XM1 (A) and XM2 (B) in halves of two fingers, A B B A, mirrored about the axis, and a dummy
# finger at each end. Every finger has its own diffusion, because a dummy sharing a strip with
# tail would be a device from tail to vss that the schematic does not have.
set contacts {vss vss tail dl dl tail tail dr dr tail tail dr dr tail tail dl dl tail vss vss}
set gates {vss inp inp inn inn inn inn inp inp vss}
set start [llength $pins]
mos XPAIR sky130_fd_pr__nfet_01v8_lvt $pair_w $pair_l {centre 0} $contacts $gates normal {left right} {tail gates rings}

set below [expr {$channel - 1}]
set ty [dict get $tracks $below tail]
set rising {}
foreach p [lrange $pins 0 [expr {$start - 1}]] {
    lassign $p c net xp
    if {$c == $below && $net eq "tail"} {lappend rising $xp}
}
set kept [lrange $pins 0 [expr {$start - 1}]]
foreach p [lrange $pins $start end] {
    lassign $p c net xp yp
    if {$net ne "tail"} {
        lappend kept $p
        continue
    }

    # a stub too close to a rising one for two vias lands on that one's via
    set near {}
    foreach xr $rising {
        if {abs($xr - $xp) < 0.7} {set near $xr}
    }
    if {$near eq ""} {
        lappend kept $p
    } else {
        rect metal2 [expr {$xp - 0.1}] $ty [expr {$xp + 0.1}] $yp
        rect metal2 $near [expr {$ty - 0.25}] $xp [expr {$ty + 0.25}]
    }
}
set pins $kept
close_row {ol dr dl or}

# A device right of the axis at x and its mirror image left of it. The right one has its
# first strip tied to its ring and its gate taken out to the right, the left one the reverse.
proc mirrored {model w l x left_name left_contacts left_gate right_name right_contacts right_gate} {
    global gap
    set half [expr {($l + 0.29) / 2.0 + 0.835}]
    mos $left_name $model $w $l [list centre [expr {-($x + $half)}]] $left_contacts \
        [list $left_gate] flipped right
    set right [mos $right_name $model $w $l [list left $x] $right_contacts [list $right_gate] small]
    return [expr {$right + $gap}]
}

# NMOS ROW
# XM3 (A) and XM4 (B) in halves, A B B A, each finger on its own diffusion and mirrored about
# the axis, a dummy at each end. The sources face each other between A and B, which keeps ol
# and or apart and took 3.8 fF off the coupling between them. At this length a gate stub beside a strip's stub
# breaks met2.2, so the gates drop to the channel below and the strips rise. The PMOS row above
# does the opposite, and its ol and or strips stand over these, so they meet on the same vias.
# The first inverters and the reset of dl and dr follow either side as mirror images, the rest
# of the logic on the right.
set contacts {vss vss ol dl dr or or dr dl ol vss vss}
set cross_half [mos XNCROSS sky130_fd_pr__nfet_01v8 $cross_w $cross_l {centre 0} $contacts \
    {vss or ol ol or vss} normal {left right} gates]
set x [mirrored sky130_fd_pr__nfet_01v8 $inverter_nw $logic_nl [expr {$cross_half + $gap}] \
    XMN11 {olb vss} ol XMN12 {vss orb} or]
set x [mirrored sky130_fd_pr__pfet_01v8 $reset_w $reset_l $x XM9 {dl vdd} clk XM10 {vdd dr} clk]

# The latch's devices in the order that keeps its nets short: XMN13, both NANDs' series pairs,
# then XMN14, so that sn and rn join neighbours.
foreach {name style contacts gate} {
    XMN13 small {vss sn} olb  XMN15a switch {15_s1 q} sn  XMN15b small {vss 15_s1} qb
    XMN16b small {vss 16_s1} q  XMN16a switch {16_s1 qb} rn  XMN14 small {vss rn} orb
} {
    set w [expr {$name in {XMN13 XMN14} ? $inverter_nw : $nand_nw}]
    set x [mos $name sky130_fd_pr__nfet_01v8 $w $logic_nl [list left $x] $contacts [list $gate] $style]
    set x [expr {$x + $gap}]
}
close_row {vss - dl or clk ol dr - vdd -}

# PMOS ROW
# As the NMOS row, then the reset of ol and or
set contacts {vdd vdd ol vdd vdd or or vdd vdd ol vdd vdd}
set cross_half [mos XPCROSS sky130_fd_pr__pfet_01v8 $cross_w $cross_l {centre 0} $contacts \
    {vdd or ol ol or vdd} normal {left right} {vdd ol or}]
set x [mirrored sky130_fd_pr__pfet_01v8 $reset_w $reset_l [expr {$cross_half + $gap}] \
    XM7 {ol vdd} clk XM8 {vdd or} clk]
set x [mirrored sky130_fd_pr__pfet_01v8 $logic_pw $logic_pl $x XMP11 {olb vdd} ol XMP12 {vdd orb} or]
foreach {name drain gate} {XMP13 sn olb XMP15a q sn XMP15b q qb XMP16b qb q XMP16a qb rn XMP14 rn orb} {
    set x [mos $name sky130_fd_pr__pfet_01v8 $logic_pw $logic_pl [list left $x] \
        [list vdd $drain] [list $gate] small]
    set x [expr {$x + $gap}]
}
close_row {vdd - ol clk or - vdd+ -}
set top_y $row_top

# WIRING
set ports {vdd vss inp inn clk q qb}
set left_ports {inp inn}
set right_ports {clk q qb}
set matched {dl dr ol or inp inn}

# Trunks: the latch's over its devices and mirrored about the axis, so that its tracks stay
# short, and clk right of everything. clk on the axis loaded ol and or with 6 fF each, and ol
# beside dl 0.4 um apart added 5 fF.
set trunk_x [dict create ol -1.2 or 1.2 dl -3.2 dr 3.2 clk [expr {$right_edge + 2.0}]]
set channels_of [dict create]
foreach c [dict keys $tracks] {
    foreach net [dict keys [dict get $tracks $c]] {
        dict lappend channels_of $net $c
    }
}

# The logic's trunks stand on one of their own stubs, the one nearest the middle of the net
# that keeps clear of every other trunk, so that its tracks stay short.
foreach net [lsort [dict keys $channels_of]] {
    if {[string trimright $net +] in {vdd vss} || [dict exists $trunk_x $net]} continue
    if {[llength [dict get $channels_of $net]] < 2} continue
    set xs {}
    foreach p $pins {
        lassign $p c n xp
        if {$n eq $net} {lappend xs $xp}
    }
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set best {}
    foreach xp $xs {
        set clear 1
        dict for {other xt} $trunk_x {
            if {abs($xt - $xp) < $track_pitch} {set clear 0}
        }
        if {$clear && ($best eq "" || abs($xp - $middle) < abs($best - $middle))} {set best $xp}
    }
    dict set trunk_x $net $best
}
set vss_right [expr {[dict get $trunk_x clk] + 1.5}]
set vdd_right [expr {$vss_right + 1.5}]
set right_x [expr {$vdd_right + 1.5}]
set vss_left [expr {$left_edge - 2.0}]
set vdd_left [expr {$vss_left - 1.5}]
set left_x [expr {$vdd_left - 1.5}]

# stubs
set spans [dict create]
foreach p $pins {
    lassign $p c net x y dir
    set ty [dict get $tracks $c $net]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
    via 2 $x $ty
    dict lappend spans $c,$net $x
}

# Every track spans its stubs, trunk, rails and port edge. The latch's pairs of tracks are
# then made mirror images, and inp and inn take the span of both.
set labelled {}
set edges [dict create]
dict for {c nets} $tracks {
    dict for {net ty} $nets {
        set xs [expr {[dict exists $spans $c,$net] ? [dict get $spans $c,$net] : {}}]
        if {[dict exists $trunk_x $net]} {
            set xt [dict get $trunk_x $net]
            lappend xs $xt
            via 3 $xt $ty
        }
        if {[string trimright $net +] eq "vss"} {
            lappend xs $vss_left $vss_right
            via 2 $vss_left $ty
            via 2 $vss_right $ty
        }
        if {[string trimright $net +] eq "vdd"} {
            lappend xs $vdd_left $vdd_right
            via 2 $vdd_left $ty
            via 2 $vdd_right $ty
        }
        if {$net ni $labelled && ($net in $left_ports || $net in $right_ports)} {
            lappend labelled $net
            lappend xs [expr {$net in $left_ports ? $left_x + 0.3 : $right_x - 0.3}]
            dict set edges $c,$net 1
        }
        dict set spans $c,$net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
}
dict for {c nets} $tracks {
    dict for {net ty} $nets {
        lassign [dict get $spans $c,$net] x1 x2
        set i [lsearch $matched $net]
        if {$i >= 0} {
            set partner [lindex $matched [expr {$i ^ 1}]]
            if {[dict exists $spans $c,$partner]} {
                lassign [dict get $spans $c,$partner] y1 y2
                if {$net in {inp inn}} {
                    set x1 [expr {min($x1, $y1)}]
                    set x2 [expr {max($x2, $y2)}]
                } else {
                    set x1 [expr {min($x1, -$y2)}]
                    set x2 [expr {max($x2, -$y1)}]
                }
            }
        }
        rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
        if {[dict exists $edges $c,$net]} {
            if {$net in $left_ports} {
                box values [um $x1] [um [expr {$ty - 0.2}]] [um [expr {$x1 + 0.6}]] [um [expr {$ty + 0.2}]]
            } else {
                box values [um [expr {$x2 - 0.6}]] [um [expr {$ty - 0.2}]] [um $x2] [um [expr {$ty + 0.2}]]
            }
            label $net c metal3
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# trunks, the two of a matched pair over the same span
dict for {net xt} $trunk_x {
    set ys {}
    set i [lsearch $matched $net]
    set both [expr {$i < 0 ? [list $net] : [lrange $matched [expr {$i & ~1}] [expr {$i | 1}]]}]
    foreach n $both {
        foreach c [dict get $channels_of $n] {lappend ys [dict get $tracks $c $n]}
    }
    rect metal4 [expr {$xt - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$xt + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# supply rails, labelled at their feet on the left
foreach xt [list $vss_left $vdd_left $vss_right $vdd_right] {
    rect metal2 [expr {$xt - 0.5}] -1.0 [expr {$xt + 0.5}] $top_y
}
foreach net {vss vdd} xt [list $vss_left $vdd_left] {
    box values [um [expr {$xt - 0.5}]] [um -1.0] [um [expr {$xt + 0.5}]] [um 0.0]
    label $net c metal2
    port make [expr {[lsearch $ports $net] + 1}]
}

select top cell
gds write comp.gds
quit -noprompt
