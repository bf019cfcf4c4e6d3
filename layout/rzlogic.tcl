load rzlogic
snap internal
source [file join [file dirname [info script]] draw.tcl]

# SIZES
set nmos_l 0.15
set pmos_l 0.18
set inv_n 0.42          ;# delay inverters, pd inverter
set inv_p 0.84          ;# and XMP8
set clock_n 1           ;# NOR, dout driver, ck, ckbd and clkc buffers
set clock_p 2
set nor_p 4             ;# XMP1, XMP1b, XMP21, XMP21b
set latch_n 0.84        ;# XMN9, XMN10
set latch_p 1.68
set pass_n 0.42         ;# XMN8, XMN11, XMP11
set nand_n 2            ;# rz, up and dn NAND3 stacks
set nand_p 3
set gate_n 2            ;# clkc NAND
set gate_p 2
set pre_n 2             ;# rzb, upb and dnb predrivers
set pre_p 4
set line_n 4            ;# rz, rzb, up and dn line drivers
set rz_p 8              ;# XMP13
set drive_n 6           ;# XMN17, XMN20
set drive_p 12          ;# XMP14, XMP16, XMP17, XMP19, XMP20

# FLOORPLAN
set gap 0.35            ;# between device rings in a row
set track_pitch 0.8
set long_pitch 1.2      ;# metal3 is thick, so neighbours on the long tracks couple strongly
set band_first 0.3      ;# NMOS diffusion to the first band track, level with the gate pins
set band_last 1.12      ;# last band track to the PMOS diffusion, clear of the PMOS pin pads
set long_first 0.5      ;# NMOS diffusion down to the first long track
set edge 1.0            ;# last device to the cell's side

# DEVICES
# One NMOS row on vss and one PMOS row on vdd, a column per NMOS and PMOS pair. Each entry gives
# the column, the device, its width, the nets of its left and right strips, its gate and the
# side where the gate is taken out. A strip on a supply is tied to the rail, one shared with the
# neighbour's facing strip is joined to it by a bar, any other is a pin. The delay chain runs
# leftwards from the NOR towards the latch, so that ck reaches the rz NAND in three columns.
set column_nmos {
    0  XMNP   inv_n   pd_n     vss      pd      r
    1  XMNC2  gate_n  vss      nand_mid pd_n    r
    2  XMNC1  gate_n  nand_mid clkc_n   clk     l
    3  XMNC3  clock_n clkc     vss      clkc_n  r
    4  XMN21  clock_n dout     vss      qsb     r
    5  XMN21b clock_n dout     vss      pd      r
    6  XMN8   pass_n  q        x        le      r
    7  XMN11  pass_n  x        qs       ckbd    l
    8  XMN9   latch_n qsb      vss      x       r
    9  XMN10  latch_n qs       vss      qsb     r
    10 XMN7   inv_n   le       vss      ckbd    r
    11 XMN6   clock_n ckbd     vss      ckd3    r
    12 XMN5   inv_n   ckd3     vss      ckd2    r
    13 XMN4   inv_n   ckd2     vss      ckd1    r
    14 XMN3   inv_n   ckd1     vss      ckb     r
    15 XMN1b  clock_n ckb      vss      pd      r
    16 XMN1   clock_n vss      ckb      clk     l
    17 XMN2   clock_n vss      ck       ckb     l
    18 XMN12c nand_n  vss      12_s2    dnb     r
    19 XMN12b nand_n  12_s2    12_s1    upb     r
    20 XMN12a nand_n  12_s1    zn       ck      l
    21 XMN13  line_n  rz       vss      zn      r
    22 XMN14b pre_n   vss      rzb_pre  zn      l
    23 XMN14  line_n  vss      rzb      rzb_pre l
    24 XMN15c nand_n  vss      15_s2    qs      r
    25 XMN15b nand_n  15_s2    15_s1    rzb     r
    26 XMN15a nand_n  15_s1    upn      ckbd    l
    27 XMN16  line_n  up       vss      upn     r
    28 XMN17b pre_n   vss      upb_pre  upn     l
    29 XMN17  drive_n vss      upb      upb_pre l
}
set column_pmos {
    0  XMPP   inv_p   pd_n     vdd      pd      r
    1  XMPC2  gate_p  clkc_n   vdd      pd_n    r
    2  XMPC1  gate_p  vdd      clkc_n   clk     l
    3  XMPC3  clock_p clkc     vdd      clkc_n  r
    4  XMP21  nor_p   dout     dout_nor qsb     r
    5  XMP21b nor_p   dout_nor vdd      pd      r
    6  XMP11  pass_n  qs       x        le      r
    7  XMP8   inv_p   x        q        ckbd    l
    8  XMP9   latch_p qsb      vdd      x       r
    9  XMP10  latch_p qs       vdd      qsb     r
    10 XMP7   inv_p   le       vdd      ckbd    r
    11 XMP6   clock_p ckbd     vdd      ckd3    r
    12 XMP5   inv_p   ckd3     vdd      ckd2    r
    13 XMP4   inv_p   ckd2     vdd      ckd1    r
    14 XMP3   inv_p   ckd1     vdd      ckb     r
    15 XMP1b  nor_p   vdd      clk_nor  pd      r
    16 XMP1   nor_p   clk_nor  ckb      clk     l
    17 XMP2   clock_p vdd      ck       ckb     l
    18 XMP12c nand_p  vdd      zn       dnb     r
    19 XMP12b nand_p  zn       vdd      upb     r
    20 XMP12a nand_p  vdd      zn       ck      l
    21 XMP13  rz_p    rz       vdd      zn      r
    22 XMP14b pre_p   vdd      rzb_pre  zn      l
    23 XMP14  drive_p vdd      rzb      rzb_pre l
    24 XMP15c nand_p  vdd      upn      qs      r
    25 XMP15b nand_p  upn      vdd      rzb     r
    26 XMP15a nand_p  vdd      upn      ckbd    l
    27 XMP16  drive_p up       vdd      upn     r
    28 XMP17b pre_p   vdd      upb_pre  upn     l
    29 XMP17  drive_p vdd      upb      upb_pre l
}

# The dn path is the up path mirrored about the axis right of column 29: strips swapped, gates
# taken out on the other side, every net renamed.
set mirror_first 24
set mirror_last 29
set mirror_names {
    XMN15c XMN18c XMN15b XMN18b XMN15a XMN18a XMN16 XMN19 XMN17b XMN20b XMN17 XMN20
    XMP15c XMP18c XMP15b XMP18b XMP15a XMP18a XMP16 XMP19 XMP17b XMP20b XMP17 XMP20
}
set mirror_nets {15_s1 18_s1 15_s2 18_s2 upn dnn up dn upb_pre dnb_pre upb dnb qs qsb}

# Nets of a bar that also reach a track, through a pin in the gap
set bar_pins {x zn upn dnn}

# TRACKS
# Nets between neighbouring columns take the band between the rows, which every inverter's
# drain and gate lines cross, so it holds two tracks alone. Longer nets run over the NMOS row,
# nearest first where the delay counts, on a wider pitch and each beside nets that are quiet at
# its edges: rz and rzb switch together in opposite directions and must not be neighbours.
# up and dn, upb and dnb sit on neighbouring tracks.
set band_nets {
    {pd_n le ckd3 ckd1 ck rzb_pre upn dnn}
    {clkc_n x ckd2 ckb zn upb_pre dnb_pre}
}
set long_nets {
    {dout ckbd}
    {pd rzb}
    {clk rz}
    {q up}
    {qs dn}
    {upb}
    {dnb}
    {clkc qsb}
}
set left_ports {pd clk q dout clkc}

# The gate lines leave through the bottom edge on metal2, each in the gap between the two columns
# given, in the order rz, rzb, upb, up, dn, dnb. up and dn, upb and dnb leave as mirror images.
set bottom_ports {rz {21 22} rzb {23 24} upb {26 27} up {27 28} dn {31 32} dnb {32 33}}

# DEVICE LIST
set devices {}
foreach {row list} [list n $column_nmos p $column_pmos] {
    foreach {column name width left right gate side} $list {
        lappend devices [list $row $column $name [set $width] $left $right $gate $side]
    }
}
set mirror_map [concat $mirror_names $mirror_nets]
set count [expr {2 * $mirror_last + 1}]
set last_column [expr {$count - $mirror_first}]
foreach device $devices {
    lassign $device row column name width left right gate side
    if {$column < $mirror_first || $column > $mirror_last} continue
    set map [lmap word [list $name $right $left $gate] {
        expr {[dict exists $mirror_map $word] ? [dict get $mirror_map $word] : $word}
    }]
    lassign $map name left right gate
    lappend devices [list $row [expr {$count - $column}] $name $width $left $right $gate \
        [expr {$side eq "l" ? "r" : "l"}]]
}

# PLACEMENT
# Column pitch from the wider PMOS ring. The NMOS diffusions end on one line below the band and
# the PMOS diffusions start on one line above it. The tallest NMOS ring stands on y = 0, and the
# vss rail runs below the last long track.
set pitch [expr {2.14 + $gap}]
proc column_x {column} {
    global pitch
    return [expr {$column * $pitch}]
}

# heights of a ring beyond its diffusion: gate contacts on the band side only
set nmos_below 0.74
set nmos_above 1.05
set pmos_below 1.10
set pmos_above 0.74

set nmos_top 0.0
set pmos_height 0.0
foreach device $devices {
    lassign $device row column name width
    if {$row eq "n"} {
        set nmos_top [expr {max($nmos_top, $width + $nmos_below + $nmos_above)}]
    } else {
        set pmos_height [expr {max($pmos_height, $width + $pmos_below + $pmos_above)}]
    }
}
set nmos_edge [expr {$nmos_top - $nmos_above}]
set track_y [dict create]
set i 0
foreach nets $band_nets {
    set y [expr {$nmos_edge + $band_first + $i * $track_pitch}]
    foreach net $nets {dict set track_y $net $y}
    incr i
}
set pmos_bottom [expr {$y + $band_last - $pmos_below}]
set top [expr {$pmos_bottom + $pmos_height}]
set i 0
foreach nets $long_nets {
    set y [expr {$nmos_edge - $long_first - $i * $long_pitch}]
    foreach net $nets {dict set track_y $net $y}
    incr i
}
set floor [expr {min(0.0, $y - 0.8)}]

# Every device sits against the band, so that its pins stay short, and its ring reaches its rail
# on metal1 across the empty part of the row.
set diffusion [dict create]
foreach device $devices {
    lassign $device row column name width left right gate side
    set x [column_x $column]
    set height [expr {$width + ($row eq "n" ? $nmos_below + $nmos_above : $pmos_below + $pmos_above)}]
    if {$row eq "n"} {
        set model sky130_fd_pr__nfet_01v8
        set ring [expr {$nmos_top - $height}]
        set bottom [expr {$ring + $nmos_below}]
        set p [sky130::${model}_defaults]
        dict set p l $nmos_l
        dict set p botc 0
        dict set p viagb 100
        rect metal1 [expr {$x - 0.3}] [expr {$floor + 0.2}] [expr {$x + 0.3}] [expr {$ring + 0.38}]
    } else {
        set model sky130_fd_pr__pfet_01v8
        set ring [expr {$pmos_bottom + $height}]
        set bottom [expr {$pmos_bottom + $pmos_below}]
        set p [sky130::${model}_defaults]
        dict set p l $pmos_l
        dict set p topc 0
        dict set p viagt 100
        rect metal1 [expr {$x - 0.3}] [expr {$ring - 0.38}] [expr {$x + 0.3}] [expr {$top - 0.2}]
    }
    dict set p w $width
    place $model $name $p $x [expr {$row eq "n" ? $nmos_top - $height / 2.0 : $pmos_bottom + $height / 2.0}]
    dict set diffusion $name [list $x $bottom [expr {$bottom + $width}]]
}

# WIRING IN THE ROWS
# pins: row, net, x, y
set pins {}
proc strip_x {row x side} {
    set offset [expr {$row eq "n" ? 0.22 : 0.235}]
    return [expr {$side eq "l" ? $x - $offset : $x + $offset}]
}

proc neighbour {row column} {
    global devices
    foreach device $devices {
        if {[lindex $device 0] eq $row && [lindex $device 1] == $column} {return $device}
    }
    return {}
}

foreach device $devices {
    lassign $device row column name width left right gate side
    lassign [dict get $diffusion $name] x d1 d2
    set rail [expr {$row eq "n" ? "vss" : "vdd"}]
    foreach strip {l r} net [list $left $right] {
        set xs [strip_x $row $x $strip]
        if {$net eq $rail} {
            if {$row eq "n"} {
                rect metal1 [expr {$xs - 0.115}] [expr {$d1 - $nmos_below + 0.2}] [expr {$xs + 0.115}] [expr {$d1 + 0.1}]
            } else {
                rect metal1 [expr {$xs - 0.115}] [expr {$d2 - 0.1}] [expr {$xs + 0.115}] [expr {$d2 + $pmos_above - 0.2}]
            }
            continue
        }
        set facing [neighbour $row [expr {$strip eq "l" ? $column - 1 : $column + 1}]]
        set shared [expr {$facing ne "" && [lindex $facing [expr {$strip eq "l" ? 5 : 4}]] eq $net}]
        if {$shared} {
            # one bar a pair, drawn from the left device at the narrower one's centre
            if {$strip eq "r"} {
                lassign [dict get $diffusion [lindex $facing 2]] xn e1 e2
                set y [expr {[lindex $facing 3] < $width ? ($e1 + $e2) / 2.0 : ($d1 + $d2) / 2.0}]
                set xe [strip_x $row $xn l]
                rect metal1 $xs [expr {$y - 0.1}] $xe [expr {$y + 0.1}]
                if {$net in $bar_pins} {
                    set xm [expr {($xs + $xe) / 2.0}]
                    via 1 $xm $y
                    lappend pins [list $row $net $xm $y]
                }
            }
            continue
        }
        set y [expr {$row eq "n" ? $d2 - 0.13 : $d1 + 0.13}]
        via 1 $xs $y
        lappend pins [list $row $net $xs $y]
    }

    # gate contact out to the side, clear of the pin strip
    set y [expr {$row eq "n" ? $d2 + 0.275 : $d1 - 0.32}]
    set xg [expr {$side eq "l" ? $x - 0.5 : $x + 0.5}]
    rect metal1 $x [expr {$y - 0.115}] $xg [expr {$y + 0.115}]
    via 1 $xg $y
    lappend pins [list $row $gate $xg $y]
}

# RAILS AND WELL
set x_left [expr {[column_x 0] - 1.07 - $edge}]
set x_right [expr {[column_x $last_column] + 1.07 + $edge}]
rect metal1 $x_left [expr {$floor - 0.2}] $x_right [expr {$floor + 0.38}]
rect metal1 $x_left [expr {$top - 0.38}] $x_right [expr {$top + 0.2}]
rect nwell [expr {[column_x 0] - 1.07}] $pmos_bottom [expr {[column_x $last_column] + 1.07}] $top

# STUBS
# NMOS pins reach their tracks on metal2. A PMOS pin in line with an NMOS pin of its own net joins
# it on metal2, and any other drops on metal4, so the two rows' stubs never meet. Stubs are as
# wide as the via pads, because a band track level with the pins would otherwise leave notches.
set spans [dict create]
foreach pin $pins {
    lassign $pin row net x y
    set ty [dict get $track_y $net]
    if {$row eq "n"} {
        rect metal2 [expr {$x - 0.14}] [expr {min($y, $ty)}] [expr {$x + 0.14}] [expr {max($y, $ty)}]
        via 2 $x $ty
        dict lappend spans $net $x
        continue
    }
    set partner {}
    foreach other $pins {
        lassign $other orow onet ox oy
        if {$orow eq "n" && $onet eq $net && abs($ox - $x) < 0.05} {set partner $other}
    }
    if {$partner ne ""} {
        lassign $partner orow onet ox oy
        rect metal2 [expr {min($x, $ox) - 0.14}] $oy [expr {max($x, $ox) + 0.14}] $y
        continue
    }
    via 2 $x $y
    via 3 $x $y
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $y
    via 3 $x $ty
    dict lappend spans $net $x
}

# BOTTOM EXITS
dict for {net columns} $bottom_ports {
    lassign $columns a b
    set x [expr {([column_x $a] + [column_x $b]) / 2.0}]
    set ty [dict get $track_y $net]
    rect metal2 [expr {$x - 0.14}] [expr {$floor - 0.2}] [expr {$x + 0.14}] $ty
    via 2 $x $ty
    dict lappend spans $net $x
}

# TRACK SEGMENTS
set segments [dict create]
dict for {net xs} $spans {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net in $left_ports} {set x1 $x_left}
    set ty [dict get $track_y $net]
    dict for {other segment} $segments {
        lassign $segment oy o1 o2
        if {$oy == $ty && $x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} {
            error "tracks of $net and $other overlap"
        }
    }
    dict set segments $net [list $ty $x1 $x2]
    set half [expr {$ty < $nmos_edge ? 0.15 : 0.2}]
    rect metal3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
}

# PORTS
port_pin vss metal1 [expr {$x_left + 0.4}] [expr {$floor + 0.09}] 0.5
port_pin vdd metal1 [expr {$x_left + 0.4}] [expr {$top - 0.09}] 0.5
foreach net $left_ports {
    port_pin $net metal3 [expr {$x_left + 0.2}] [dict get $track_y $net] 0.4
}
dict for {net columns} $bottom_ports {
    lassign $columns a b
    port_pin $net metal2 [expr {([column_x $a] + [column_x $b]) / 2.0}] $floor 0.4
}

gds write rzlogic.gds
quit -noprompt
