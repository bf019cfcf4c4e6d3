load lahmon
snap internal
drc off
source [file join [file dirname [info script]] draw.tcl]

# LEAVES
# Each leaf is read from the GDS that its own script wrote into build/layout. Two leaves can
# hold generated devices of the same name. With `gds unique` a name met again is read as a
# new cell, so each leaf keeps its own device even where the two differ.
set leaves {int1_rc ota1 bias ota2 int2_rc dac_sw comp rzlogic}
gds unique true
set present {}
foreach leaf $leaves {
    if {![file exists $leaf.gds]} {
        error "lahmon: no $leaf.gds"
    }
    gds read $leaf.gds
    lappend present $leaf
}

# pins looked up in each leaf
set ports {
    int1_rc {inp inn dacp dacn sump sumn outp outn vss}
    int2_rc {inp inn dacp dacn sump sumn outp outn vss}
    ota1    {vdd vss inp inn outp outn vcm ibias trim4 trim3 trim2 trim1 trim0 pd pdb}
    ota2    {vdd vss inp inn outp outn vcm ibias pd pdb}
    bias    {vdd vss ibias vrefp vrefn vcm ib_ota1 ib_ota2 pd pdb}
    dac_sw  {vdd vss vrefp vrefn dacp dacn up upb dn dnb rz rzb}
    comp    {vdd vss inp inn clk q}
    rzlogic {vdd vss clk q up upb dn dnb rz rzb dout pd clkc}
}

# Each leaf's outline and its pins' centres and layers, in the leaf's own um
foreach leaf $present {
    load $leaf
    select top cell
    set outline($leaf) [lmap v [box values] {magic::i2u $v}]
    foreach net [dict get $ports $leaf] {
        if {[catch {findlabel $net}]} {
            error "lahmon: no label $net in $leaf"
        }
        lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
        select area label
        set layer ""
        foreach item [lindex [what -list] 1] {
            if {[lindex $item 0] eq $net} {set layer [lindex $item 1]}
        }
        select clear
        set pin($leaf,$net) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $layer]
    }
}
load lahmon

# FLOORPLAN
# One row from the inputs at the left to the quantizer at the right. int1_rc and int2_rc are
# turned upside down, so that their capacitor pins face the OTAs' pins and each dac_sw sits
# above its int_rc. OTA1 is mirrored, so that its signal pins face int1_rc.
set wire 0.4                   ;# metal3 and metal4 signal width
set pitch 2.0                  ;# channel tracks, wide enough for a via4 landing
set strap_width 3.2
set strap_pitch 5.0
set bus_pitch 3.0              ;# gate lines cross the whole macro
set ring_gap 3.0               ;# ring centreline to the leaves
set channel_margin 3.0
set side_margin 2.0

set row_y 16.0
set int2_lift 80.0             ;# int2_rc's tracks clear OTA2's signal pins
set comp_lift 40.0
set link_gap 10.0              ;# comp to the clkc and q links across its column
set dac_gap 6.0                ;# int_rc to its dac_sw
set over_y 300.0               ;# int1p and int1n over OTA1, bias and OTA2
set over_bias {pdb 60.0 ib_ota2 62.0 pd 64.0}

set channel_l {dac1p dac1n up upb dn dnb rz rzb vdd vss}
set channel_a {outp outn sumn sump}
set channel_b {ib_ota1 ibias pdb vrefn pd ib_ota2 vrefp vcm trim0 trim1 trim2 trim3 trim4}
set channel_b2 {vcm pdb ib_ota2 pd}
set channel_c {outp outn sump sumn int1p int1n dac2p dac2n up upb dn dnb rz rzb vdd vss}
set channel_d {int2p int2n q vss clkc dout clk pd}  ;# vss shields clkc from q
set channel_e {q up upb dn dnb rz rzb clkc}

proc size {leaf} {
    global outline
    if {![info exists outline($leaf)]} {return {40.0 60.0}}
    lassign $outline($leaf) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
proc channel_width {nets} {
    global pitch channel_margin
    return [expr {2 * $channel_margin + ([llength $nets] - 1) * $pitch}]
}

set tallest 0.0
foreach leaf {int1_rc ota1 bias ota2} {
    set tallest [expr {max($tallest, [lindex [size $leaf] 1])}]
}

# columns, left to right
set x [expr {$side_margin + 2 * ($strap_width + $side_margin)}]
set ring_left [expr {$x + 1.0}]
set x [expr {$ring_left + 1.0}]
set left_l $x
set x [expr {$x + [channel_width $channel_l]}]
set at(int1_rc) [list $x $row_y upsidedown]
set x [expr {$x + [lindex [size int1_rc] 0]}]
set left_a $x
set x [expr {$x + [channel_width $channel_a]}]
set at(ota1) [list $x $row_y sideways]
set x [expr {$x + [lindex [size ota1] 0]}]
set left_b $x
set x [expr {$x + [channel_width $channel_b]}]
set at(bias) [list $x $row_y {}]
set x [expr {$x + [lindex [size bias] 0]}]
set left_b2 $x
set x [expr {$x + [channel_width $channel_b2]}]
set at(ota2) [list $x $row_y {}]
set x [expr {$x + [lindex [size ota2] 0]}]
set left_c $x
set x [expr {$x + [channel_width $channel_c]}]
set at(int2_rc) [list $x [expr {$row_y + $int2_lift}] upsidedown]
set x [expr {$x + [lindex [size int2_rc] 0] + $ring_gap}]
set ring_middle_left $x
set x [expr {$x + 2.0}]
set ring_middle_right $x
set x [expr {$x + 1.0}]
set left_d $x
set x [expr {$x + [channel_width $channel_d]}]

# The comparator sits low, level with int2_rc's outputs, and rzlogic above it at the top,
# under the gate bus, to keep the six gate lines short.
set at(comp) [list $x [expr {$row_y + $comp_lift}] {}]
set at(rzlogic) [list $x [expr {$row_y + $tallest - [lindex [size rzlogic] 1]}] {}]
set x [expr {$x + max([lindex [size comp] 0], [lindex [size rzlogic] 0])}]
set left_e $x
set x [expr {$x + [channel_width $channel_e]}]
set ring_right [expr {$x + 1.0}]
set right_straps [expr {$ring_right + 1.0 + $side_margin}]
set width [expr {$right_straps + 2 * ($strap_width + $side_margin)}]

# dac_sw cells above their int_rc, at its left end
foreach {cell int} {xdac1 int1_rc xdac2 int2_rc} {
    lassign $at($int) ix iy
    set at($cell) [list [expr {$ix + 4.0}] [expr {$iy + [lindex [size $int] 1] + $dac_gap}] {}]
}

# rows, bottom to top
set bottom_strap(vss) [expr {$side_margin + $strap_width / 2.0}]
set bottom_strap(vdd) [expr {$bottom_strap(vss) + $strap_pitch}]
set ring_bottom [expr {$row_y - $ring_gap}]
set ring_top [expr {$row_y + $tallest + $ring_gap}]
set bus_nets {up upb dn dnb rz rzb pd}
set k 0
foreach net $bus_nets {
    set bus($net) [expr {$ring_top + 3.0 + $k * $bus_pitch}]
    incr k
}
set k 0
foreach net {vrefp vrefn vdd vss} {
    set top_strap($net) [expr {$ring_top + 3.0 + [llength $bus_nets] * $bus_pitch + 3.0 + \
        $k * $strap_pitch}]
    incr k
}
set height [expr {$top_strap(vss) + $strap_width / 2.0 + $side_margin}]

proc track {nets left net} {
    global pitch channel_margin
    return [expr {$left + $channel_margin + [lsearch $nets $net] * $pitch}]
}

# PLACEMENT
# getcell puts the outline's corner at the box, and a flip keeps the outline in place.
proc place_leaf {leaf name} {
    global at
    lassign $at($name) x y flip
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $leaf
    identify $name
    foreach f $flip {$f}
    select clear
}
foreach leaf {int1_rc ota1 bias ota2 int2_rc comp rzlogic} {
    if {$leaf in $present} {place_leaf $leaf $leaf}
}
if {"dac_sw" in $present} {
    set outline(xdac1) $outline(dac_sw)
    set outline(xdac2) $outline(dac_sw)
    place_leaf dac_sw xdac1
    place_leaf dac_sw xdac2
}

# A leaf pin in the macro's um, with its layer
proc at {name net} {
    global at outline pin
    set leaf [expr {[string match xdac* $name] ? "dac_sw" : $name}]
    if {![info exists pin($leaf,$net)]} {return {}}
    lassign $pin($leaf,$net) px py layer
    lassign $outline($name) x1 y1 x2 y2
    lassign $at($name) x y flip
    set mx [expr {$x + $px - $x1}]
    set my [expr {$y + $py - $y1}]
    if {"sideways" in $flip} {set mx [expr {$x + $x2 - $px}]}
    if {"upsidedown" in $flip} {set my [expr {$y + $y2 - $py}]}
    return [list $mx $my $layer]
}

# WIRING
# A route runs through its points, horizontal on metal3 and vertical on metal4, with a via3
# at each corner. Its ends drop or rise to the layer given.
proc level {layer} {
    return [string index $layer end]
}
# A via stack, with a pad on each metal that it passes, because one via's landing
# alone is below metal3's least area
proc stack {x y from to} {
    set a [level $from]
    set b [level $to]
    for {set k [expr {min($a, $b)}]} {$k < max($a, $b)} {incr k} {
        via $k $x $y
        if {$k > min($a, $b) && $k < 4} {
            rect metal$k [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}
proc route {from points to} {
    global wire
    set half [expr {$wire / 2.0}]
    set n [expr {[llength $points] / 2}]
    set layers {}
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {abs($y1 - $y2) < 1e-6} {
            rect metal3 [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
            lappend layers metal3
        } else {
            rect metal4 [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
            lappend layers metal4
        }
    }
    for {set i 1} {$i < $n - 1} {incr i} {
        if {[lindex $layers $i] ne [lindex $layers [expr {$i - 1}]]} {
            via 3 [lindex $points [expr {2 * $i}]] [lindex $points [expr {2 * $i + 1}]]
        }
    }
    stack [lindex $points 0] [lindex $points 1] $from [lindex $layers 0]
    stack [lindex $points end-1] [lindex $points end] [lindex $layers end] $to
}

# A pin's stub straight out of its leaf to a channel track, then on through the points
proc from_pin {name net points to} {
    set p [at $name $net]
    if {$p eq ""} return
    lassign $p x y layer
    route $layer [concat $x $y [lindex $points 0] $y [lrange $points 1 end]] $to
}

# A metal4 riser onto a metal5 strap
proc riser {x y strap_y} {
    global wire
    set half [expr {$wire / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {min($y, $strap_y)}] [expr {$x + $half}] \
        [expr {max($y, $strap_y)}]
    via 4 $x $strap_y
}

# STRAPS
foreach net {vss vdd} {
    set y $bottom_strap($net)
    rect metal5 0 [expr {$y - $strap_width / 2.0}] $width [expr {$y + $strap_width / 2.0}]
}
foreach net {vrefp vrefn vdd vss} {
    set y $top_strap($net)
    rect metal5 0 [expr {$y - $strap_width / 2.0}] $width [expr {$y + $strap_width / 2.0}]
}

# metal4 down each side joins the top and bottom supply straps
set k 0
foreach net {vss vdd} {
    foreach x [list [expr {$side_margin + $strap_width / 2.0 + $k * ($strap_width + $side_margin)}] \
                   [expr {$width - $side_margin - $strap_width / 2.0 - $k * ($strap_width + $side_margin)}]] {
        rect metal4 [expr {$x - $strap_width / 2.0}] [expr {$bottom_strap($net) - $strap_width / 2.0}] \
            [expr {$x + $strap_width / 2.0}] [expr {$top_strap($net) + $strap_width / 2.0}]
        foreach y [list $bottom_strap($net) $top_strap($net)] {
            foreach dy {-0.8 0.8} {via 4 $x [expr {$y + $dy}]}
        }
    }
    incr k
}

# TAP RINGS
# Substrate taps with metal1 over them, one ring round the analog leaves and one round the
# comparator and rzlogic
proc ring {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
                      [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side a b c d
        rect metal1 [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        if {$a == $c} {
            rect viali [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$a + 0.085}] [expr {$d - 0.3}]
        } else {
            rect viali [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$b + 0.085}]
        }
    }
}
ring $ring_left $ring_bottom $ring_middle_left $ring_top
ring $ring_middle_right $ring_bottom $ring_right $ring_top

# SUPPLY RAILS
# The metal2 rails of the OTAs, bias and comp run down to the bottom straps and tap the ring.
foreach leaf {ota1 bias ota2 comp} {
    foreach net {vss vdd} {
        set p [at $leaf $net]
        if {$p eq ""} continue
        lassign $p x y
        rect metal2 [expr {$x - 0.5}] $bottom_strap($net) [expr {$x + 0.5}] $y
        stack $x $bottom_strap($net) metal2 metal5
        if {$net eq "vss"} {via 1 $x $ring_bottom}
    }
}

# rzlogic's metal1 rails: vdd rises at its pin to the top strap, and vss runs out into
# channel D before it drops, because the comparator lies below it
set p [at rzlogic vdd]
if {$p ne ""} {
    lassign $p x y
    stack $x $y metal1 metal4
    riser $x $y $top_strap(vdd)
}
set p [at rzlogic vss]
if {$p ne ""} {
    lassign $p x y
    set xt [track $channel_d $left_d vss]
    rect metal1 [expr {$xt - 0.3}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    stack $xt $y metal1 metal4
    riser $xt $y $bottom_strap(vss)
}

# int_rc vss down to the tap ring on metal1
foreach leaf {int1_rc int2_rc} {
    set p [at $leaf vss]
    if {$p eq ""} continue
    lassign $p x y
    rect metal1 [expr {$x - 0.3}] [expr {$ring_bottom}] [expr {$x + 0.3}] $y
}

# INTEGRATOR 1
# int1_rc's capacitor pins leave downwards on metal4 to one track each and cross channel A
# to OTA1's pins. OTA1's inp takes sumn and its inn sump.
set depth {sumn 3.0 outn 5.0 outp 7.0 sump 9.0}
set ota_pin {sump inn sumn inp outp outp outn outn}
foreach net $channel_a {
    set p [at int1_rc $net]
    if {$p eq ""} continue
    lassign $p x y layer
    set ty [expr {$y - [dict get $depth $net]}]
    set xt [track $channel_a $left_a $net]
    set q [at ota1 [dict get $ota_pin $net]]
    lassign $q qx qy
    route $layer [list $x $y $x $ty $xt $ty $xt $qy $qx $qy] metal3
}

# int1p and int1n over the OTAs to int2_rc's inputs
foreach net {outp outn} int_pin {inp inn} name {int1p int1n} {
    lassign [at ota1 $net] x y
    set xt [track $channel_a $left_a $net]
    set xc [track $channel_c $left_c $name]
    set yo [expr {$row_y + $over_y + [lsearch {int1p int1n} $name] * $pitch}]
    lassign [at int2_rc $int_pin] px py layer
    route metal4 [list $xt $y $xt $yo $xc $yo $xc $py $px $py] $layer
}

# inputs straight in on metal2
foreach net {inp inn} top {vinp vinn} {
    lassign [at int1_rc $net] x y
    rect metal2 0 [expr {$y - $wire / 2.0}] $x [expr {$y + $wire / 2.0}]
    port_pin $top metal2 0.3 $y 0.6
}

# DAC SWITCHES
# DAC1 is crossed: the cell's dacp pin drives dac1n. The pin facing the channel takes the short
# way down, the other one passes over its cell.
foreach {cell int channel left near far near_int far_int} {
    xdac1 int1_rc channel_l left_l dac1n dac1p dacn dacp
    xdac2 int2_rc channel_c left_c dac2p dac2n dacp dacn
} {
    if {![info exists at($cell)]} continue
    set nets [set $channel]
    set left_x [set $left]
    lassign [at $cell dacp] x y
    lassign [at $int $near_int] px py layer
    set xt [track $nets $left_x $near]
    route metal3 [list $x $y $xt $y $xt $py $px $py] $layer

    lassign [at $cell dacn] x y
    lassign [at $int $far_int] px py layer
    set xt [track $nets $left_x $far]
    set over [expr {[lindex $at($cell) 1] + [lindex [size dac_sw] 1] + 1.5}]
    set xb [expr {$x + 2.0}]
    route metal3 [list $x $y $xb $y $xb $over $xt $over $xt $py $px $py] $layer

    # References rise between the cell's own metal4 risers. vrefn steps aside above the cell
    # to clear vrefp's landing on its strap.
    lassign [at $cell vrefp] vx vy
    via 3 [expr {$vx - 0.66}] $vy
    riser [expr {$vx - 0.66}] $vy $top_strap(vrefp)
    lassign [at $cell vrefn] vx vy
    set rx [expr {$vx + 0.24}]
    set step [expr {$over + 2.0}]
    route metal3 [list $rx $vy $rx $step [expr {$rx + 3.0}] $step [expr {$rx + 3.0}] \
        $top_strap(vrefn)] metal5

    # gate lines up to the bus, supplies up to their straps
    foreach net {up upb dn dnb rz rzb vdd vss} {
        lassign [at $cell $net] x y
        set xt [track $nets $left_x $net]
        if {$net in {vdd vss}} {
            route metal3 [list $x $y $xt $y] metal4
            riser $xt $y $top_strap($net)
        } else {
            route metal3 [list $x $y $xt $y $xt $bus($net)] metal3
            lappend bus_x($net) $xt
        }
    }
}

# BIAS
# Channel B joins OTA1's control pins to the bias cell, and the lines for OTA2 cross over the
# bias cell's divider to channel B'. vcm runs straight across at OTA1's pin.
set bias_side {ibias ib_ota1 pd pd vcm vcm pdb pdb}
foreach {ota_net net} $bias_side {
    set xt [track $channel_b $left_b $net]
    lassign [at bias $net] bx by layer
    from_pin ota1 $ota_net [list $xt $xt $by $bx $by] $layer
}
foreach net {ibias ib_ota2 vrefp vrefn} {
    set xt [track $channel_b $left_b $net]
    lassign [at bias $net] x y
    if {$net eq "ibias"} {
        route metal3 [list $x $y $xt $y $xt [expr {$wire / 2.0}]] metal4
        port_pin ibias metal4 $xt 0.3 0.4
    } elseif {$net eq "ib_ota2"} {
        route metal3 [list $x $y $xt $y $xt [expr {$row_y + [dict get $over_bias ib_ota2]}]] metal4
    } else {
        route metal3 [list $x $y $xt $y] metal4
        riser $xt $y $top_strap($net)
    }
}
foreach net {trim0 trim1 trim2 trim3 trim4 pd} {
    set xt [track $channel_b $left_b $net]
    if {$net eq "pd"} {
        lassign [at bias pd] x y
        lappend bus_x(pd) $xt
    } else {
        lassign [at ota1 $net] x y
        route metal3 [list $x $y $xt $y] metal4
    }
    rect metal4 [expr {$xt - $wire / 2.0}] $y [expr {$xt + $wire / 2.0}] $height
    port_pin $net metal4 $xt [expr {$height - 0.3}] 0.4
}

# over the divider to OTA2
foreach {net ota_net} {vcm vcm pdb pdb ib_ota2 ibias pd pd} {
    set xt [track $channel_b $left_b $net]
    set x2 [track $channel_b2 $left_b2 $net]
    lassign [at ota2 $ota_net] x y
    if {$net eq "vcm"} {
        set yo [lindex [at ota1 vcm] 1]
        route metal3 [list $xt $yo $x2 $yo $x2 $y $x $y] metal3
    } else {
        set yo [expr {$row_y + [dict get $over_bias $net]}]
        route metal4 [list $xt $yo $x2 $yo $x2 $y $x $y] metal3
    }
}

# INTEGRATOR 2
# int2_rc's capacitor pins leave downwards to tracks that reach OTA2 in channel C; the
# outputs go on to the comparator in channel D.
set ota_pin {sump inn sumn inp outp outp outn outn}
foreach net {sump outp outn sumn} {
    set p [at int2_rc $net]
    if {$p eq ""} continue
    lassign $p x y layer
    set ty [expr {$y - [dict get {sump 3.0 outp 5.0 outn 7.0 sumn 9.0} $net]}]
    set xt [track $channel_c $left_c $net]
    lassign [at ota2 [dict get $ota_pin $net]] qx qy
    route $layer [list $x $y $x $ty $xt $ty $xt $qy $qx $qy] metal3
    if {$net in {outp outn}} {
        set name [expr {$net eq "outp" ? "int2p" : "int2n"}]
        set xd [track $channel_d $left_d $name]
        set q [at comp [expr {$net eq "outp" ? "inp" : "inn"}]]
        if {$q eq ""} continue
        lassign $q cx cy
        route metal3 [list $xt $ty $xd $ty $xd $cy $cx $cy] metal3
    }
}

# QUANTIZER
# Channel D holds rzlogic's left pins and channel E its gate lines and the comparator's
# right pins. clkc and q cross the column in the gap between the two cells. A gate line or
# pd leaves rzlogic through the edge its pin is drawn on, and from the lower edge it drops
# to a track of its own below the cell.
proc side {name net} {
    global pin outline
    lassign $pin($name,$net) px py
    lassign $outline($name) x1 y1 x2 y2
    set gaps [list left [expr {$px - $x1}] right [expr {$x2 - $px}] bottom [expr {$py - $y1}] \
        top [expr {$y2 - $py}]]
    set best left
    dict for {edge gap} $gaps {
        if {$gap < [dict get $gaps $best]} {set best $edge}
    }
    return $best
}

if {"comp" in $present && "rzlogic" in $present} {
    set link [expr {[lindex $at(comp) 1] + [lindex [size comp] 1] + $link_gap}]
    foreach {net from from_pin to to_pin y} [list \
        clkc rzlogic clkc comp clk $link  q comp q rzlogic q [expr {$link + $pitch}]] {
        set first [expr {$from eq "rzlogic" ? "d" : "e"}]
        set last [expr {$to eq "rzlogic" ? "d" : "e"}]
        set x1 [track [set channel_$first] [set left_$first] $net]
        set x2 [track [set channel_$last] [set left_$last] $net]
        lassign [at $from $from_pin] x ya
        lassign [at $to $to_pin] tx ty
        route metal3 [list $x $ya $x1 $ya $x1 $y $x2 $y $x2 $ty $tx $ty] metal3
    }

    set below [expr {[lindex $at(rzlogic) 1] - 1.0}]
    set k 0
    foreach net {up upb dn dnb rz rzb pd} {
        set edge [side rzlogic $net]
        set column [expr {$edge eq "left" ? "d" : "e"}]
        set xt [track [set channel_$column] [set left_$column] $net]
        lassign [at rzlogic $net] x y layer
        if {$edge eq "bottom"} {
            set ty [expr {$below - $pitch * (1 + $k)}]
            rect $layer [expr {$x - $wire / 2.0}] $below [expr {$x + $wire / 2.0}] $y
            route $layer [list $x $below $x $ty $xt $ty $xt $bus($net)] metal3
            incr k
        } else {
            route metal3 [list $x $y $xt $y $xt $bus($net)] metal3
        }
        lappend bus_x($net) $xt
    }

    set xt [track $channel_d $left_d clk]
    lassign [at rzlogic clk] x y
    route metal3 [list $x $y $xt $y] metal4
    rect metal4 [expr {$xt - $wire / 2.0}] $y [expr {$xt + $wire / 2.0}] $height
    port_pin clk metal4 $xt [expr {$height - 0.3}] 0.4

    set xt [track $channel_d $left_d dout]
    lassign [at rzlogic dout] x y
    route metal3 [list $x $y $xt $y $xt [expr {$wire / 2.0}]] metal4
    port_pin dout metal4 $xt 0.3 0.4
}

# GATE BUS
foreach net $bus_nets {
    if {![info exists bus_x($net)]} continue
    set xs $bus_x($net)
    set y $bus($net)
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $wire / 2.0}] [expr {$y - $wire / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $wire / 2.0}] [expr {$y + $wire / 2.0}]
    foreach x $xs {via 3 $x $y}
}

# PINS
foreach net {vss vdd} {port_pin $net metal5 0.8 $bottom_strap($net) 1.6}
foreach net {vrefp vrefn} {port_pin $net metal5 0.8 $top_strap($net) 1.6}

# port order, direction and use for the LEF
set top_ports {
    vdd inout power vss inout ground vinp input signal vinn input signal
    vrefp inout signal vrefn inout signal ibias input signal clk input signal
    trim4 input signal trim3 input signal trim2 input signal trim1 input signal
    trim0 input signal pd input signal dout output signal
}
set index 1
foreach {net class use} $top_ports {
    if {![catch {findlabel $net}]} {
        port index $index
        port class $class
        port use $use
    }
    incr index
}

select top cell
gds write lahmon.gds
lef write lahmon.lef -hide -pinonly
quit -noprompt
