# Cultrim layout drawing helpers

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a rectangle of one half, mirrored by the side's sign
proc srect {side layer x1 y1 x2 y2} {
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

# Move a placed cell so that the centre of its outline lands exactly on x, y
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {abs($dx) > 0.001} {
        move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]]
    }
    if {abs($dy) > 0.001} {
        move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]]
    }
    select clear
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}
