load dac_sw
snap internal
source [file join [file dirname [info script]] draw.tcl]

# SIZES
# Widths are a finger's, in um, and the schematic's W is the finger width times the count.
set ref_pmos_w 5               ;# MP1, MP4
set ref_pmos_nf 10
set ref_nmos_w 7               ;# MN2, MN3
set ref_nmos_nf 2
set helper_w 1                 ;# MN1, MN4, MP2, MP3
set switch_l 0.15
set rz_nmos_w 4                ;# MN5
set rz_pmos_w 5                ;# MP5
set rz_pmos_nf 2
set rz_pmos_l 0.35

# FLOORPLAN
# The up gate to vrefp and the dn gate to vrefn sit left of the centre on dacp, and their
# mirror images right of it on dacn. Every gate joins its reference bus and its DAC bus at
# the same distance from the centre lines, so all four see the same wire to both pins.
set gap 2.0                    ;# between device rings
set link_offset 0.3            ;# gate link outside the ring
set row_y 6.35                 ;# centre of each gate row, above and below the DAC buses
set dac_bar_y 1.2
set ref_bar_y 11.5
set tap_x 6.0                  ;# where each gate meets its buses
set inner_x 6.8                ;# inner ring edge of the gates
set rz_x 2.2                   ;# rz devices either side of the centre
set rz_bar_y 3.4
set jog_x 4.8
set track_pitch 0.8
set first_track 1.2            ;# from the reference bus to the first control track
set trunk_gap 1.4

# STRIP GEOMETRY
# At the kit's minimum length the generator stretches the finger pitch to 0.48 um and puts
# the gate contacts alternately below and above, because they would not clear each other.
proc finger_pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {return 0.48}
    return [expr {$l + 0.29}]
}

proc gate_offset {model w} {
    return [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
}

# DEVICE
# A kit device centred on (x, y). strips names the net of each source/drain strip from left
# to right, and bars gives the height of the metal2 bar each net reaches. The gate contacts
# join on metal1 at a link outside the ring on the given side, and the ring's metal1 is on the
# other side. Both go up to metal4 at the device's centre line.
set stubs [dict create]
set risers {}
proc device {name model w l nf x y strips bars gate ring side} {
    global stubs risers link_offset
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p [expr {$side eq "left" ? "viagr" : "viagl"}] 100
    place $model $name $p $x $y
    lassign [extent $name] x1 y1 x2 y2

    set pitch [finger_pitch $l $nf]
    set group [expr {$y == 0 ? 0 : ($x < 0 ? -1 : 1)}]
    set k 0
    foreach net $strips {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set bar [dict get $bars $net]
        set end [expr {$bar > $y ? $y + $w / 2.0 - 0.13 : $y - $w / 2.0 + 0.13}]
        via 1 $xs $end
        rect metal2 [expr {$xs - 0.13}] $end [expr {$xs + 0.13}] $bar
        dict lappend stubs $net@$bar@$group $xs
        incr k
    }

    # gate contacts
    set offset [gate_offset $model $w]
    set alternate [expr {$nf > 1 && $l < 0.185}]
    set x_link [expr {$side eq "left" ? $x1 - $link_offset : $x2 + $link_offset}]
    foreach level [list -1 1] {
        set xs {}
        for {set j 0} {$j < $nf} {incr j} {
            if {$alternate && ($j % 2 == 0) != ($level < 0)} continue
            lappend xs [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
        }
        set yg [expr {$y + $level * $offset}]
        rect metal1 [tcl::mathfunc::min $x_link {*}$xs] [expr {$yg - 0.115}] \
            [tcl::mathfunc::max $x_link {*}$xs] [expr {$yg + 0.115}]
    }
    rect metal1 [expr {$x_link - 0.15}] [expr {$y - $offset - 0.115}] \
        [expr {$x_link + 0.15}] [expr {$y + $offset + 0.115}]
    lappend risers [list $gate $x_link $y]

    set x_ring [expr {$side eq "left" ? $x2 - 0.265 : $x1 + 0.265}]
    lappend risers [list $ring $x_ring $y]
}

# A reference gate: the large device outside, its helper inside. sign is -1 left of the
# centre and 1 right of it, row -1 below the DAC buses and 1 above.
proc reference_gate {sign row ref dac outer inner} {
    global inner_x gap link_offset row_y dac_bar_y ref_bar_y
    set y [expr {$row * $row_y}]
    set bars [dict create $ref [expr {$row * $ref_bar_y}] $dac [expr {$row * $dac_bar_y}]]
    set side [expr {$sign < 0 ? "left" : "right"}]
    set edge [expr {$sign * $inner_x}]
    foreach device [list $inner $outer] {
        lassign $device name model w l nf strips gate ring
        if {$sign > 0} {set strips [lreverse $strips]}
        set half [device_half $l $nf]
        set x [expr {$edge + $sign * $half}]
        device $name $model $w $l $nf $x $y $strips $bars $gate $ring $side
        set edge [expr {$x + $sign * ($half + $link_offset + 0.15 + $gap)}]
    }
}

# Half the width of a generated device, its ring and well 0.835 um beyond the outer strips
proc device_half {l nf} {
    return [expr {$nf * [finger_pitch $l $nf] / 2.0 + 0.835}]
}

# REFERENCE GATES
set strips_pmos {}
set strips_nmos {}
for {set k 0} {$k <= $ref_pmos_nf} {incr k} {lappend strips_pmos [expr {$k % 2 ? "dac" : "ref"}]}
for {set k 0} {$k <= $ref_nmos_nf} {incr k} {lappend strips_nmos [expr {$k % 2 ? "dac" : "ref"}]}

foreach {sign row ref dac} {-1 1 vrefp dacp  1 1 vrefp dacn  -1 -1 vrefn dacp  1 -1 vrefn dacn} {
    set map [list ref $ref dac $dac]
    set ps [string map $map $strips_pmos]
    set ns [string map $map $strips_nmos]
    set hs [list $ref $dac]
    switch -- $sign,$row {
        -1,1  {set outer [list XMP1 sky130_fd_pr__pfet_01v8 $ref_pmos_w $switch_l $ref_pmos_nf $ps upb vdd]
               set inner [list XMN1 sky130_fd_pr__nfet_01v8 $helper_w $switch_l 1 $hs up vss]}
        1,1   {set outer [list XMP4 sky130_fd_pr__pfet_01v8 $ref_pmos_w $switch_l $ref_pmos_nf $ps dnb vdd]
               set inner [list XMN4 sky130_fd_pr__nfet_01v8 $helper_w $switch_l 1 $hs dn vss]}
        -1,-1 {set outer [list XMN3 sky130_fd_pr__nfet_01v8 $ref_nmos_w $switch_l $ref_nmos_nf $ns dn vss]
               set inner [list XMP3 sky130_fd_pr__pfet_01v8 $helper_w $switch_l 1 $hs dnb vdd]}
        1,-1  {set outer [list XMN2 sky130_fd_pr__nfet_01v8 $ref_nmos_w $switch_l $ref_nmos_nf $ns up vss]
               set inner [list XMP2 sky130_fd_pr__pfet_01v8 $helper_w $switch_l 1 $hs upb vdd]}
    }
    reference_gate $sign $row $ref $dac $outer $inner
}

# RZ GATE
set rz_bars [dict create dacp $rz_bar_y dacn [expr {-$rz_bar_y}]]
device XMN5 sky130_fd_pr__nfet_01v8_lvt $rz_nmos_w $switch_l 1 [expr {-$rz_x}] 0 \
    {dacp dacn} $rz_bars rz vss left
device XMP5 sky130_fd_pr__pfet_01v8_lvt $rz_pmos_w $rz_pmos_l $rz_pmos_nf $rz_x 0 \
    {dacp dacn dacp} $rz_bars rzb vdd right

# BARS
# Each gate's strips join on a metal2 bar that runs on to its tap, and the rz bars run on to the jogs.
dict for {key xs} $stubs {
    lassign [split $key @] net y group
    if {$group == 0} {
        set end [expr {$net eq "dacp" ? -$jog_x : $jog_x}]
    } else {
        set end [expr {$group * $tap_x}]
    }
    lappend xs $end
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    via 2 $end $y
}

# BUSES
foreach sign {-1 1} net {vrefp vrefn} {
    set y [expr {-$sign * $ref_bar_y}]
    rect metal3 [expr {-$tap_x - 0.3}] [expr {$y - 0.3}] [expr {$tap_x + 0.3}] [expr {$y + 0.3}]
}
foreach sign {-1 1} {
    foreach row {-1 1} {
        set x [expr {$sign * $tap_x}]
        rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$row * $dac_bar_y}]
    }
    set x [expr {$sign * $jog_x}]
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {-$sign * $rz_bar_y}]
}

# CONTROL TRACKS
# Above the upper row and below the lower one, joined by metal4 trunks at the left edge.
# rz and rzb reach only the rz gate, so they take the outer tracks above alone.
set shared {up upb dn dnb vdd vss}
set tracks [dict create]
set k 0
foreach net [concat $shared rz rzb] {
    set y [expr {$ref_bar_y + $first_track + $k * $track_pitch}]
    dict set tracks $net 1 $y
    if {$net in $shared} {dict set tracks $net -1 [expr {-$y}]}
    incr k
}

set left_device 0.0
foreach r $risers {
    lassign $r net x y
    set left_device [expr {min($left_device, $x)}]
}
set trunk_x [dict create]
set k 0
foreach net $shared {
    dict set trunk_x $net [expr {$left_device - $trunk_gap - $k * $track_pitch}]
    incr k
}
set left_edge [expr {$left_device - $trunk_gap - [llength $shared] * $track_pitch - 1.0}]

# risers from each device's centre line to its control track, with metal3 grown to its least area
set spans [dict create]
foreach r $risers {
    lassign $r net x y
    set side [expr {$y >= 0 ? 1 : -1}]
    set ty [dict get $tracks $net $side]
    via 1 $x $y
    via 2 $x $y
    via 3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ty
    via 3 $x $ty
    dict lappend spans $net,$side $x
}

dict for {net levels} $tracks {
    dict for {side ty} $levels {
        set xs [dict get $spans $net,$side]
        if {[dict exists $trunk_x $net]} {lappend xs [dict get $trunk_x $net]}
        set x1 [tcl::mathfunc::min {*}$xs]
        if {$side > 0} {set x1 $left_edge}
        rect metal3 [expr {$x1 - 0.2}] [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] \
            [expr {$ty + 0.2}]
    }
}
dict for {net xt} $trunk_x {
    set y1 [dict get $tracks $net -1]
    set y2 [dict get $tracks $net 1]
    via 3 $xt $y1
    via 3 $xt $y2
    rect metal4 [expr {$xt - 0.2}] $y1 [expr {$xt + 0.2}] $y2
}

# DAC BUSES
set right_edge [expr {-$left_edge}]
rect metal3 $left_edge -0.3 [expr {-$jog_x + 0.2}] 0.3
rect metal3 [expr {$jog_x - 0.2}] -0.3 $right_edge 0.3

# PORTS
port_pin vrefp metal3 0 $ref_bar_y 0.6
port_pin vrefn metal3 0 [expr {-$ref_bar_y}] 0.6
port_pin dacp metal3 [expr {$left_edge + 0.3}] 0 0.6
port_pin dacn metal3 [expr {$right_edge - 0.3}] 0 0.6
foreach net [concat $shared rz rzb] {
    port_pin $net metal3 [expr {$left_edge + 0.1}] [dict get $tracks $net 1] 0.4
}

gds write dac_sw.gds
quit -noprompt
