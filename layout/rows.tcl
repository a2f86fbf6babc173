# Cultrim row layout helpers

# Square cut of 0.2 um, which Magic writes as one via
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias from metal lo to metal hi on a square centred at x, y
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        set upper [expr {$level + 1}]
        rect metal$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect metal$upper [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        cut via$level $x $y
    }
}

# Place a kit device with the centre of its outline at x, y
proc place {kind name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$kind $name {*}$args
    centre $name $x $y
}
