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

# Width and height of each row of devices, and the widest row
proc row_sizes {rows gap} {
    set widest 0.0
    set sizes {}
    foreach row $rows {
        set width 0.0
        set height 0.0
        foreach device $row {
            lassign [outline $device] half_width half_height
            set width [expr {$width + 2 * $half_width + $gap}]
            set height [expr {max($height, $half_height)}]
        }
        set width [expr {$width - $gap}]
        set widest [expr {max($widest, $width)}]
        lappend sizes [list $width $height]
    }
    return [list $widest $sizes]
}

# Land a stub on its track and widen the track's span to it
# Stubs of one net that meet on a track share one via, bridged on Metal4,
# because two vias would stand closer than V3.b allows.
proc land {vias_name span_name key sx ty} {
    upvar 1 $vias_name vias $span_name span
    set near ""
    if {[info exists vias($key)]} {
        foreach vx $vias($key) {
            if {abs($vx - $sx) < 0.45} {set near $vx}
        }
    }
    if {$near eq ""} {
        cut via3 $sx $ty
        lappend vias($key) $sx
    } else {
        rect metal4 [expr {min($near, $sx) - 0.1}] [expr {$ty - 0.15}] \
            [expr {max($near, $sx) + 0.1}] [expr {$ty + 0.15}]
    }
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $sx)}] [expr {max($high, $sx)}]]
    } else {
        set span($key) [list $sx $sx]
    }
}

# Finish a placed MOS: gate bars widened to the least area where the PCell
# draws them on Metal2 (M2.d), the body ring up to Metal4 on its right side,
# and the diffusions and gate onto their Metal4 stubs
proc finish_mos {device x y span viagate} {
    set width [lindex $device 2]
    if {$viagate} {
        set edge [expr {$y + $width / 2.0}]
        set foot [expr {$y - $width / 2.0}]
        rect metal2 [expr {$x - $span}] [expr {$edge + 0.12}] [expr {$x + $span}] [expr {$edge + 0.45}]
        rect metal2 [expr {$x - $span}] [expr {$foot - 0.45}] [expr {$x + $span}] [expr {$foot - 0.12}]
    }
    stack [expr {$x + $span + 0.7}] $y 1 4
    foreach stub [lrange [stubs $device $x $y] 0 end-1] {
        cut via3 [lindex $stub 1] [lindex $stub 2]
    }
}
