# Cultrim core layout

source [file join [file dirname [file normalize [info script]]] markers.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Every length below is in microns. The P half lies at negative x and the N
# half is its mirror image, so each drawing step of a half takes the sign of
# its side.

# Stack vias from metal lo to metal hi on a square centred at x, y
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        if {$level == 5} {
            rect metal5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        } else {
            set upper [expr {$level + 1}]
            rect metal$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            rect metal$upper [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
}

proc sstack {side x y lo hi} {
    stack [expr {-$side * $x}] $y $lo $hi
}

# Place a kit device with its origin at x, y
proc place {kind name x y halfwidth halfheight args} {
    box values [um [expr {$x - $halfwidth}]] [um [expr {$y - $halfheight}]] \
        [um [expr {$x - $halfwidth}]] [um [expr {$y - $halfheight}]]
    magic::gencell sg13g2::$kind $name {*}$args
    centre $name $x $y
}

# NMOS with joined gates, bar on top or bottom
proc nmos {name x y width fingers gate} {
    set top [expr {$gate eq "top"}]
    place sg13_lv_nmos $name $x $y [expr {($fingers * 0.51 + 0.3) / 2}] [expr {($width + 0.55) / 2}] \
        w $width l 0.13 nf $fingers guard 0 conn_gates 1 topc $top botc [expr {!$top}]
}

# M3 bands over a device's drains (upper) and sources (lower), with via2 on each pad
proc bands {x y width fingers gate} {
    if {$gate eq "top"} {
        set low [expr {$y - $width / 2 + 0.04}]
        set high [expr {$y + $width / 2 - 0.23}]
        set mid [expr {$y - 0.095}]
    } else {
        set low [expr {$y - $width / 2 + 0.23}]
        set high [expr {$y + $width / 2 - 0.04}]
        set mid [expr {$y + 0.095}]
    }
    set edge [expr {$fingers * 0.255 + 0.1}]
    rect metal3 [expr {$x - $edge}] [expr {$mid + 0.125}] [expr {$x + $edge}] $high
    rect metal3 [expr {$x - $edge}] $low [expr {$x + $edge}] [expr {$mid - 0.125}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set pad [expr {$x + ($k - $fingers / 2.0) * 0.51}]
        if {$k % 2 == 0} {
            rect via2 [expr {$pad - 0.1}] [expr {$mid + 0.175}] [expr {$pad + 0.1}] [expr {$high - 0.05}]
        } else {
            rect via2 [expr {$pad - 0.1}] [expr {$low + 0.05}] [expr {$pad + 0.1}] [expr {$mid - 0.175}]
        }
    }
    return [list $low $mid $high]
}

# Gate bar of a device: its M2 strip, lower and upper edge
proc gatebar {y width gate} {
    if {$gate eq "top"} {
        return [list [expr {$y + $width / 2 - 0.02}] [expr {$y + $width / 2 + 0.27}]]
    }
    return [list [expr {$y - $width / 2 - 0.27}] [expr {$y - $width / 2 + 0.02}]]
}

# Resistor terminal pads (M2), upper and lower, of a device at y
proc pads {y length} {
    return [list [expr {$y + $length / 2 + 0.24}] [expr {$y - $length / 2 - 0.24}]]
}

# Resistors, with the marker shapes that Magic leaves out of their GDS
proc resistor {kind name x y width length} {
    place $kind $name $x $y [expr {$width / 2.0 + 0.56}] [expr {$length / 2.0 + 0.99}] \
        w $width l $length bar 0
    set shape [list [expr {$x - $width / 2.0 - 0.18}] [expr {$y - $length / 2.0 - 0.61}] \
        [expr {$x + $width / 2.0 + 0.18}] [expr {$y + $length / 2.0 + 0.61}]]
    lappend ::markers 111 $shape
    if {$kind eq "rhigh"} {
        lappend ::markers 7 $shape
    }
}

proc cap {name x y size} {
    set half [expr {$size / 2.0 + 0.6}]
    place cap_cmim $name $x $y $half $half w $size l $size
}

set markers {}

# C2 side in um, as in the schematic
set c2_size 4.2

if {[catch {

    load cultrim_core -silent
    snap internal

    # Colpitts followers, interdigitated A B A B, A for the P side
    set m1_y 0.0
    set m1_x {-17.25 -5.75 5.75 17.25}
    foreach x $m1_x half {p n p n} index {1 1 2 2} {
        nmos M1${half}_$index $x $m1_y 2.0 20 top
        lassign [bands $x $m1_y 2.0 20 top] low mid high
        lassign [gatebar $m1_y 2.0 top] gate_low gate_high
        # drains up to the VDD bus, clear of the gate drop
        rect metal3 [expr {$x - 5.2}] [expr {$mid + 0.125}] [expr {$x - 0.9}] 7.6
        rect metal3 [expr {$x + 0.9}] [expr {$mid + 0.125}] [expr {$x + 5.2}] 7.6
        # gate up to its own bus, source down to its own bus
        if {$half eq "p"} {
            set gate_bus 2.8
            set source_bus -2.7
        } else {
            set gate_bus 4.9
            set source_bus -3.9
        }
        rect metal2 [expr {$x - 0.3}] $gate_low [expr {$x + 0.3}] [expr {$gate_bus + 0.3}]
        stack $x $gate_bus 2 4
        rect metal3 [expr {$x - 2.0}] $low [expr {$x + 2.0}] [expr {$source_bus - 0.3}]
        for {set dx -1.5} {$dx <= 1.5} {set dx [expr {$dx + 1.0}]} {
            stack [expr {$x + $dx}] $source_bus 3 4
        }
    }

    # supply and resonator buses across the pair
    rect metal3 -62.0 6.4 62.0 7.6
    rect metal4 -24.0 2.5 12.3 3.1
    rect metal4 -12.3 4.6 24.0 5.2
    rect metal4 -28.0 -3.0 28.0 -2.4
    rect metal4 -28.0 -4.2 28.0 -3.6

    # output devices, interdigitated A B A B, A for the P side
    set mb_y -10.0
    set mb_x {-9.0 -3.0 3.0 9.0}
    foreach x $mb_x half {p n p n} index {1 1 2 2} {
        nmos Mb${half}_$index $x $mb_y 5.0 10 bottom
        lassign [bands $x $mb_y 5.0 10 bottom] low mid high
        lassign [gatebar $mb_y 5.0 bottom] gate_low gate_high
        if {$half eq "p"} {
            set drain_bus -2.7
            set gate_bus -17.5
        } else {
            set drain_bus -3.9
            set gate_bus -19.0
        }
        rect metal3 [expr {$x - 1.0}] [expr {$mid + 0.125}] [expr {$x + 1.0}] [expr {$drain_bus + 0.3}]
        foreach dx {-0.5 0.5} {
            stack [expr {$x + $dx}] $drain_bus 3 4
        }
        rect metal3 [expr {$x - 2.6}] [expr {$mid - 0.125}] [expr {$x + 2.6}] -15.4
        foreach dx {-2.0 -1.0 0.0 1.0 2.0} {
            stack [expr {$x + $dx}] -15.0 3 4
        }
        rect metal2 [expr {$x - 0.3}] $gate_high [expr {$x + 0.3}] [expr {$gate_bus - 0.3}]
        stack $x $gate_bus 2 4
    }
    rect metal4 -14.0 -15.5 14.0 -14.5
    rect metal4 -26.0 -17.8 3.3 -17.2
    rect metal4 -3.3 -19.3 26.0 -18.7

    # substrate taps along the pair
    rect psubdiff -25.4 -6.6 25.4 -5.9
    rect psubdiffcont -25.2 -6.45 25.2 -6.05
    rect metal1 -25.4 -6.6 25.4 -5.9

    # Each half holds its follower's C1, C2 and Rg, and the boost cell that
    # its opposite node drives, whose Mb sits in the shared row. The P half
    # is drawn at negative x.
    foreach side {1 -1} half {p n} opposite {n p} own_bus {2.8 4.9} opposite_bus {4.9 2.8} \
            source_bus {-2.7 -3.9} gate_bus {-17.5 -19.0} {
        set sx [expr {-$side}]

        # C1 and C2 on one SP plate, C2 upside down with VSS on top
        # C2 keeps its upper right corner under C1 at any size.
        cap C1$half [expr {$sx * 38.1}] 0.0 23
        set c2_x [expr {26.6 + $c2_size / 2.0}]
        set c2_y [expr {-13.4 - $c2_size / 2.0}]
        cap C2$half [expr {$sx * $c2_x}] $c2_y $c2_size
        srect $side metal5 -39.2 -12.8 -26.0 -12.1
        srect $side metal6 -27.5 [expr {$own_bus - 0.82}] -21.5 [expr {$own_bus + 0.82}]
        sstack $side 22.4 $own_bus 4 6
        srect $side metal5 -26.0 [expr {$source_bus - 0.3}] -24.4 [expr {$source_bus + 0.3}]
        sstack $side 24.7 $source_bus 4 5
        srect $side metal6 -45.0 [expr {$c2_y - 0.82}] [expr {0.6 - $c2_x - $c2_size / 2.0}] [expr {$c2_y + 0.82}]
        sstack $side 44.0 $c2_y 4 6
        srect $side metal4 -44.3 $c2_y -43.7 -6.25
        srect $side metal4 -44.3 -6.55 -24.8 -5.95
        sstack $side 24.8 -6.25 1 4

        # Rg from the resonator node up to VDD
        resistor rhigh Rg$half [expr {$sx * 53.0}] [expr {$own_bus + 20.24}] 0.5 40
        srect $side metal4 -53.3 [expr {$own_bus - 0.3}] -24.0 [expr {$own_bus + 0.3}]
        sstack $side 53.0 $own_bus 2 4
        sstack $side 53.0 [expr {$own_bus + 40.48}] 2 3
        srect $side metal3 -53.3 7.6 -52.7 [expr {$own_bus + 40.48}]

        # Cb with gb on its plate, linked up to the Mb gate bus
        cap Cb$half [expr {$sx * 41.6}] -47.0 30
        srect $side metal4 -25.0 [expr {$gate_bus + 0.3}] -24.4 -34.0
        srect $side metal5 -26.0 -34.0 -24.4 -33.4
        sstack $side 24.7 -33.7 4 5

        # Rb from gb to the VBB line
        resistor rhigh Rb$half [expr {$sx * 19.0}] -27.0 0.5 1.5
        sstack $side 19.0 -26.01 2 4
        srect $side metal4 -25.0 -26.31 -19.0 -25.71
        srect $side metal2 -19.18 -30.1 -18.82 -27.99
        srect $side metal2 -19.18 -30.1 0.0 -29.5

        # Ma, drain up to VDD, source to Cb's top plate and Rs
        nmos Ma$half [expr {$sx * 21.0}] -38.0 5.0 4 bottom
        lassign [bands [expr {$sx * 21.0}] -38.0 5.0 4 bottom] low mid high
        srect $side metal3 -23.6 -37.6 -21.0 -35.8
        srect $side metal3 -23.6 -37.6 -23.0 7.6
        sstack $side 24.3 -39.2 3 6
        srect $side metal6 -27.5 -40.1 -23.4 -38.3
        srect $side metal3 -24.3 -39.5 -21.0 -38.9
        srect $side metal3 -21.3 -44.135 -20.7 -39.5

        # Rs and Rsp in series down to the TAIL line
        resistor rhigh Rs$half [expr {$sx * 21.0}] -45.0 0.5 1.25
        sstack $side 21.0 -44.135 2 3
        resistor rppd Rsp$half [expr {$sx * 21.0}] -50.7 0.5 4.7
        srect $side metal2 -21.18 -48.11 -20.82 -45.865
        sstack $side 21.0 -53.29 2 4
        srect $side metal4 -21.0 -53.59 -3.0 -52.99
        sstack $side 3.0 -53.29 4 5
        srect $side metal5 -3.3 -53.29 -2.7 -15.0
        sstack $side 3.0 -15.0 4 5

        # Ca upside down, the opposite half's node on its plate and ga on top
        cap Ca$half [expr {$sx * 11.5}] -41.0 12
        srect $side metal5 -12.3 -34.4 -11.7 $opposite_bus
        sstack $side 12.0 $opposite_bus 4 5
        sstack $side 20.0 -42.5 2 6
        srect $side metal6 -20.9 -43.4 -17.0 -41.6
        srect $side metal2 -20.3 -42.5 -19.7 -40.48

        # Ra from ga to the VBA line
        resistor rhigh Ra$half [expr {$sx * 17.0}] -52.0 0.5 3
        srect $side metal2 -20.3 -50.445 -19.7 -42.5
        srect $side metal2 -20.3 -50.445 -16.82 -50.075
        sstack $side 17.0 -53.74 2 3
        srect $side metal3 -16.8 -53.74 -16.2 -20.2
        srect $side metal3 -16.8 -20.8 0.0 -20.2
    }

    # Boost gate bias on the centre line: Rba, then Mr, then Rt
    resistor rppd Rba 0.0 -24.5 1.0 7.5
    stack 0.0 -20.51 2 3
    stack 0.0 -29.8 2 3
    rect metal2 -0.3 -29.8 0.3 -28.49
    nmos Mr 0.0 -35.5 7.5 2 bottom
    lassign [bands 0.0 -35.5 7.5 2 bottom] low mid high
    rect metal3 -0.3 -30.1 0.3 $high
    lassign [gatebar -35.5 7.5 bottom] gate_low gate_high
    rect metal2 0.3 -40.4 0.6 $gate_high
    rect metal2 0.3 -40.4 1.6 -40.0
    rect metal2 1.2 -40.4 1.6 -29.5
    resistor rppd Rt 0.0 -47.0 1.0 7.5
    rect metal3 -0.3 -43.01 0.3 $low
    stack 0.0 -43.01 2 3
    stack 0.0 -50.99 2 5
    rect metal5 -0.3 -50.99 0.3 -6.25
    stack 0.0 -6.25 1 5

    port_label XP metal4 -1.0 2.5 1.0 3.1 1
    port_label XN metal4 -1.0 4.6 1.0 5.2 2
    port_label TAIL metal4 -1.0 -15.5 1.0 -14.5 3
    port_label VBA metal3 -6.0 -20.8 -4.0 -20.2 4
    port_label VDD metal3 -1.0 6.4 1.0 7.6 5
    port_label VSS metal1 -1.0 -6.6 1.0 -5.9 6

    # Place the resistor markers
    place_markers cultrim_core

    gds write cultrim_core.gds
} message]} {
    puts stderr "cultrim_core: $message"
    exit 1
}
quit -noprompt
