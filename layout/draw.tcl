# Units, rectangles, vias, labels and kit devices, sourced by every cell script.
# Coordinates are in um, rounded to the 5 nm grid.

proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A via of one cut centred on (x, y), with the kit's enclosures
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# Instance box from Magic, in um
proc extent {name} {
    select cell $name
    set b [box values]
    select clear
    return [lmap v $b {magic::i2u $v}]
}

# A kit device centred on (x, y). The generator puts the instance's corner at the
# box, so the instance is moved once its size is known.
proc place {generator name params x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$generator $name {*}$params
    lassign [extent $name] x1 y1 x2 y2
    select cell $name
    move [um [expr {$x - ($x1 + $x2) / 2.0}]] [um [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
}

# A port: a square of metal labelled with its net, in the top cell
proc port_pin {net layer x y {size 0.5}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $net c $layer
    port make
}
