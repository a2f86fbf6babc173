# Cultrim tail DAC layout

source [file join [file dirname [file normalize [info script]]] markers.tcl]

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Square via cut of 0.2 um centred on a point
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Climb from one metal to another, each via 0.6 um above the last
proc stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        set low [expr {$y + 0.6 * ($level - $from - 1) - 0.2}]
        if {$level == $from} {set low [expr {$y - 0.2}]}
        set high [expr {$y + 0.6 * ($level - $from) + 0.2}]
        if {$level == $to} {set high [expr {$y + 0.6 * ($level - $from - 1) + 0.2}]}
        if {$level == $from && $level == $to} {set high [expr {$y + 0.2}]}
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        if {$level < $to} {
            cut [lindex $vias [expr {$level - 1}]] $x [expr {$y + 0.6 * ($level - $from)}]
        }
    }
    return [expr {$y + 0.6 * ($to - $from - 1)}]
}

proc place {cell name args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$cell $name {*}$args
}

proc place_at {cell name x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$cell $name {*}$args
}

# Channel tracks below the array, one Metal3 line a net
set trackNets {GATE GATEB CASB IREF VDD VSS ENI ON0 ON1 ON2 ON3 ONB CODE0B CODE1B CODE2B CODE3B
    BOOSTB CODE0 CODE1 CODE2 CODE3 BOOST EN ENB NAND0M NAND1M NAND2M NAND3M NANDBM
    VBN VBP REFSRC REFMID TAPSRC TAPMID}
set trackTop -5.0
set trackPitch 1.0
array set trackSpan {}

proc track_y {net} {
    global trackNets trackTop trackPitch
    set index [lsearch -exact $trackNets $net]
    if {$index < 0} {error "no track for $net"}
    return [expr {$trackTop - $index * $trackPitch}]
}

proc track_use {net x} {
    global trackSpan
    if {[info exists trackSpan($net)]} {
        lassign $trackSpan($net) low high
        set trackSpan($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set trackSpan($net) [list $x $x]
    }
}

# Metal4 drop from a point below the channel up to its track
proc drop_up {net x y {from metal3}} {
    global trackNets
    if {[lsearch -exact $trackNets $net] < 0} {return}
    set yt [track_y $net]
    if {$from eq "metal3"} {
        cut via3 $x $y
    }
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$yt + 0.5}]
    cut via3 $x [expr {$yt + 0.25}]
    track_use $net $x
}

# Metal4 drop from the array down to its track
proc drop_down {net x y} {
    set yt [track_y $net]
    rect metal4 [expr {$x - 0.25}] $yt [expr {$x + 0.25}] [expr {$y + 0.2}]
    cut via3 $x [expr {$yt + 0.25}]
    track_use $net $x
}

# Metal2 stub from the array down to its track
proc stub_down {net x y} {
    set yt [track_y $net]
    rect metal2 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $y
    cut via2 $x [expr {$yt + 0.25}]
    track_use $net $x
}

# MOS device below the channel: drains up, sources down, gate to the left
proc mos {name type w l nf x top drain gate source} {
    set y [expr {$top - $w - 0.74}]
    place_at sg13_lv_$type $name $x $y w $w l $l nf $nf guard 0 conn_gates 1 viagate 0
    set offset [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set pitch [expr {$l + 0.38}]
    set width [expr {2 * $offset + 0.68 + ($nf - 1) * 0.38 + $nf * $l}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + $offset + 0.15 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$xs - 0.1}] [expr {$y + $w + 0.1}] [expr {$xs + 0.1}] [expr {$y + $w + 1.75}]
            cut via2 $xs [expr {$y + $w + 1.55}]
        } else {
            rect metal2 [expr {$xs - 0.1}] [expr {$y - 1.25}] [expr {$xs + 0.1}] [expr {$y + 0.6}]
            cut via2 $xs [expr {$y - 1.05}]
        }
    }
    rect metal3 [expr {$x + $offset - 0.1}] [expr {$y + $w + 1.3}] [expr {$x + $width + 1.3}] [expr {$y + $w + 1.8}]
    rect metal3 [expr {$x + $offset - 0.1}] [expr {$y - 1.3}] [expr {$x + $width + 2.5}] [expr {$y - 0.8}]
    set xd [expr {$x + $width + 1.0}]
    drop_up $drain $xd [expr {$y + $w + 1.55}]
    set xs [expr {$x + $width + 2.2}]
    drop_up $source $xs [expr {$y - 1.05}]
    set yg [expr {$y + $w + 0.59}]
    rect metal1 [expr {$x - 1.2}] [expr {$yg - 0.08}] [expr {$x + $offset + 0.3}] [expr {$yg + 0.08}]

    # Widen the bottom gate contact, which alone is under the Metal1 area minimum
    rect metal1 [expr {$x - 0.4}] [expr {$y + 0.07}] [expr {$x + $offset + 0.3}] [expr {$y + 0.23}]
    set xg [expr {$x - 1.0}]
    drop_up $gate $xg [stack $xg $yg 1 4]
    return [expr {$x + $width + 5.0}]
}

# Resistor below the channel, R1 on top, body ring on VSS
proc resistor {cell name w l x top net1 net2} {
    set height [expr {$l + 2.06}]
    set xc [expr {$cell eq "rppd" ? 1.06 : 0.81}]
    set right [expr {$cell eq "rppd" ? 2.2 : 1.7}]
    set y [expr {$top - $height}]
    place_at $cell $name $x $y w $w l $l bar 0
    drop_up $net1 [expr {$x + $xc}] [stack [expr {$x + $xc}] [expr {$top - 0.83}] 2 4]
    set y2 [expr {$y + 0.75}]
    rect metal2 [expr {$x + $xc - 0.2}] [expr {$y2 - 0.2}] [expr {$x + $xc + 0.2}] [expr {$y2 + 0.2}]
    cut via2 [expr {$x + $xc}] $y2
    rect metal3 [expr {$x + $xc - 0.2}] [expr {$y2 - 0.25}] [expr {$x + $right + 1.5}] [expr {$y2 + 0.25}]
    drop_up $net2 [expr {$x + $right + 1.3}] $y2
    set yb [expr {$y + $height / 2.0}]
    drop_up VSS $x [stack $x $yb 1 4]

    # Mark the body, 0.18 um around its poly, for the markers cell
    set xc [expr {$x + $w / 2.0 + 0.56}]
    set yc [expr {$y + $l / 2.0 + 0.99}]
    set body [list [expr {$xc - $w / 2.0 - 0.18}] [expr {$yc - $l / 2.0 - 0.61}] \
        [expr {$xc + $w / 2.0 + 0.18}] [expr {$yc + $l / 2.0 + 0.61}]]
    lappend ::markers 111 $body
    if {$cell eq "rhigh"} {lappend ::markers 7 $body}
    return [expr {$x + $right + 5.0}]
}

# Strap a device's diffusions on Metal2, the even ones and the odd ones apart
# Each of even and odd is {low high via}, and with no low and high only the
# via is placed.
proc fingers {x pitch count even odd} {
    for {set k 0} {$k <= $count} {incr k} {
        set xs [expr {$x + 0.15 + $k * $pitch}]
        lassign [expr {$k % 2 ? $odd : $even}] low high via
        if {$low ne ""} {
            rect metal2 [expr {$xs - 0.1}] $low [expr {$xs + 0.1}] $high
        }
        cut via2 $xs $via
    }
}

# MIM capacitor below the channel, Metal5 plate tab on the left, TopMetal1 tab on the right
proc mim {name size x top plate bottom} {
    set y [expr {$top - $size - 9.5}]
    place_at cap_cmim $name $x $y w $size l $size
    set edge [expr {$size + 1.2}]
    rect metal5 [expr {$x + 2.0}] [expr {$y + $edge - 0.2}] [expr {$x + 3.0}] [expr {$y + $edge + 2.6}]
    rect via4 [expr {$x + 2.25}] [expr {$y + $edge + 1.85}] [expr {$x + 2.75}] [expr {$y + $edge + 2.35}]
    rect metal4 [expr {$x + 2.0}] [expr {$y + $edge + 1.6}] [expr {$x + 3.0}] [expr {$y + $edge + 2.6}]
    drop_up $bottom [expr {$x + 2.5}] [expr {$y + $edge + 2.1}] metal4
    set xt [expr {$x + $size - 6.0}]
    rect metal6 $xt [expr {$y + $size - 2.0}] [expr {$xt + 5.0}] [expr {$y + $edge + 8.2}]
    rect metal5 [expr {$xt + 0.5}] [expr {$y + $edge + 3.6}] [expr {$xt + 4.5}] [expr {$y + $edge + 7.9}]
    rect via5 [expr {$xt + 1.0}] [expr {$y + $edge + 5.8}] [expr {$xt + 4.0}] [expr {$y + $edge + 7.4}]
    rect via4 [expr {$xt + 2.25}] [expr {$y + $edge + 3.85}] [expr {$xt + 2.75}] [expr {$y + $edge + 4.35}]
    rect metal4 [expr {$xt + 2.0}] [expr {$y + $edge + 3.6}] [expr {$xt + 3.0}] [expr {$y + $edge + 4.6}]
    drop_up $plate [expr {$xt + 2.5}] [expr {$y + $edge + 4.1}] metal4
    return [expr {$x + $edge + 6.0}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name center $layer
    port make
}

set markers {}

if {[catch {

    load cultrim_dac -silent
    box 0um 0um 0um 0um

    # Array geometry
    set pitch 24.0
    set unitWidth 21.72
    set slots 43
    set arrayRight [expr {($slots - 1) * $pitch + $unitWidth}]
    set yDummyLow 0.0
    set ySwitch 3.6
    set yUnit 22.0
    set yCascode 63.0
    set yDummyHigh 80.6
    set xGate 22.4
    set xCasb 23.3

    # Common-centroid order of the 24 units, slot 0 and 25 are dummies
    set order {8 B 4 8 B 2 B 8 4 B 8 B 1 8 B 4 8 B 2 B 8 4 B 8}
    array set groupSrc {B SRCB 1 SRC1 2 SRC2 4 SRC4 8 SRC8 S SRCBST}
    array set groupMid {B MIDB 1 MID1 2 MID2 4 MID4 8 MID8 S MIDBST}
    array set groupLine {B 0 1 1 2 2 4 3 8 4 S 0}
    array set groupOn {B ENI 1 ON0 2 ON1 4 ON2 8 ON3 S ONB}
    array set groupName {B BASE 1 G1 2 G2 4 G4 8 G8 S BST}
    array set groupSwitch {B 10 1 10 2 10 4 10 8 10 S 3}
    set onNets {ENI ON0 ON1 ON2 ON3}

    # List the columns, the boost array in slots 26 to 41 between dummies 25 and 42
    set boostFirst 26
    set boostLast 41
    set columns {}
    for {set slot 1} {$slot <= 24} {incr slot} {
        lappend columns $slot [lindex $order [expr {$slot - 1}]]
    }
    for {set slot $boostFirst} {$slot <= $boostLast} {incr slot} {
        lappend columns $slot S
    }

    # Place the sink columns
    array set count {B 0 1 0 2 0 4 0 8 0 S 0}
    foreach {slot group} $columns {
        incr count($group)
        set tag "$groupName($group)_$count($group)"
        set cx [expr {$slot * $pitch}]
        set xCas [expr {$cx + 4.59}]
        set xSw [expr {$cx + 8.16}]
        set switchFingers $groupSwitch($group)
        place_at sg13_lv_nmos X${tag}U $cx $yUnit w 32 l 2 nf 9 guard 0 conn_gates 1 viagate 0
        place_at sg13_lv_nmos X${tag}T $xCas $yCascode w 16 l 0.3 nf 18 guard 0 conn_gates 1 viagate 0
        place_at sg13_lv_nmos X${tag}S $xSw $ySwitch w 4 l 0.13 nf $switchFingers guard 0 conn_gates 1 viagate 0

        # Switch sources into the VSS band, drains up to the source pad
        fingers $xSw 0.51 $switchFingers {7.7 14.75 14.5} {{} {} 4.4}

        # Switch gate to its code line
        rect metal1 [expr {$cx + 1.75}] 8.11 [expr {$xSw + 0.4}] 8.27
        rect metal1 [expr {$cx + 1.8}] 7.99 [expr {$cx + 2.2}] 8.39
        cut via1 [expr {$cx + 2.0}] 8.19
        # The boost array's ONB line takes ENI's height
        set line [expr {max(0, [lsearch -exact $onNets $groupOn($group)])}]
        set yLine [expr {9.0 + $line * 1.0}]
        rect metal2 [expr {$cx + 1.85}] 7.94 [expr {$cx + 2.15}] [expr {$yLine + 0.5}]
        cut via2 [expr {$cx + 2.0}] [expr {$yLine + 0.25}]

        # Unit sources down to the source pad, drains up to the middle pad
        fingers $cx 2.38 9 {54.2 55.85 55.6} {20.65 22.6 20.9}

        # Cascode sources down to the middle pad, drains into the TAIL band
        fingers $xCas 0.68 18 {{} {} 78.8} {61.75 63.6 62.0}

        # Column pads and their taps on the group lines
        rect metal3 [expr {$cx - 0.1}] 14.2 [expr {$cx + $unitWidth + 0.1}] 21.2
        rect metal3 [expr {$cx - 0.1}] 55.3 [expr {$cx + $unitWidth + 0.1}] 62.3
        set line $groupLine($group)
        rect via3 [expr {$cx + 10.0}] [expr {15.15 + $line * 1.2}] [expr {$cx + 11.0}] [expr {15.45 + $line * 1.2}]
        rect via3 [expr {$cx + 10.0}] [expr {56.25 + $line * 1.2}] [expr {$cx + 11.0}] [expr {56.55 + $line * 1.2}]
    }

    # Group source and middle lines across the units
    set lineLeft [expr {$pitch - 0.1}]
    set lineRight [expr {24 * $pitch + $unitWidth + 0.1}]
    for {set line 0} {$line < 5} {incr line} {
        rect metal4 $lineLeft [expr {15.0 + $line * 1.2}] $lineRight [expr {15.6 + $line * 1.2}]
        rect metal4 $lineLeft [expr {56.1 + $line * 1.2}] $lineRight [expr {56.7 + $line * 1.2}]
    }
    set boostLeft [expr {$boostFirst * $pitch - 0.1}]
    set boostRight [expr {$boostLast * $pitch + $unitWidth + 0.1}]
    rect metal4 $boostLeft 15.0 $boostRight 15.6
    rect metal4 $boostLeft 56.1 $boostRight 56.7

    # Code lines, out to the left and down to the channel
    for {set line 0} {$line < 5} {incr line} {
        set yLine [expr {9.0 + $line * 1.0}]
        set xDrop [expr {-6.0 - $line * 1.2}]
        rect metal3 [expr {$xDrop - 0.25}] $yLine [expr {24 * $pitch + 2.4}] [expr {$yLine + 0.5}]
        cut via3 $xDrop [expr {$yLine + 0.25}]
        drop_down [lindex $onNets $line] $xDrop [expr {$yLine + 0.3}]
    }

    # Run the boost switch line out past the right ring and down to the channel
    set xDrop [expr {$arrayRight + 6.0}]
    rect metal3 [expr {$boostFirst * $pitch + 1.75}] 9.0 [expr {$xDrop + 0.25}] 9.5
    cut via3 $xDrop 9.25
    drop_down ONB $xDrop 9.3

    # Sink gate and cascode gate lines on the gate rails
    set lastUnit [expr {24 * $pitch}]
    rect metal1 [expr {$xGate - 0.3}] 54.51 [expr {$lastUnit + $unitWidth - 0.15}] 54.67
    rect metal1 [expr {$xGate - 0.2}] 54.39 [expr {$xGate + 0.2}] 54.79
    cut via1 $xGate 54.59
    stub_down GATE $xGate 54.84
    set casTop [expr {$yCascode + 16.59}]
    rect metal1 [expr {$xCasb - 0.3}] [expr {$casTop - 0.08}] [expr {$lastUnit + 4.59 + 12.54 - 0.15}] [expr {$casTop + 0.08}]
    rect metal1 [expr {$xCasb - 0.2}] [expr {$casTop - 0.2}] [expr {$xCasb + 0.2}] [expr {$casTop + 0.2}]
    cut via1 $xCasb $casTop
    stub_down CASB $xCasb [expr {$casTop + 0.25}]

    # Join the boost sink gates on their own rail GATEB, its cascode gates on CASB
    set xGateBoost [expr {($boostFirst - 1) * $pitch + $xGate}]
    set xCasbBoost [expr {($boostFirst - 1) * $pitch + $xCasb}]
    set lastBoost [expr {$boostLast * $pitch}]
    rect metal1 [expr {$xGateBoost - 0.3}] 54.51 [expr {$lastBoost + $unitWidth - 0.15}] 54.67
    rect metal1 [expr {$xGateBoost - 0.2}] 54.39 [expr {$xGateBoost + 0.2}] 54.79
    cut via1 $xGateBoost 54.59
    stub_down GATEB $xGateBoost 54.84
    rect metal1 [expr {$xCasbBoost - 0.3}] [expr {$casTop - 0.08}] [expr {$lastBoost + 4.59 + 12.54 - 0.15}] [expr {$casTop + 0.08}]
    rect metal1 [expr {$xCasbBoost - 0.2}] [expr {$casTop - 0.2}] [expr {$xCasbBoost + 0.2}] [expr {$casTop + 0.2}]
    cut via1 $xCasbBoost $casTop
    stub_down CASB $xCasbBoost [expr {$casTop + 0.25}]

    # Dummy columns with every terminal on VSS
    # The dummy between the arrays is strapped to the substrate tie on its left.
    set xTieBetween [expr {($boostFirst - 2) * $pitch + $unitWidth + ($pitch - $unitWidth) / 2.0}]
    foreach slot [list 0 [expr {$boostFirst - 1}] [expr {$boostLast + 1}]] {
        set cx [expr {$slot * $pitch}]
        place_at sg13_lv_nmos XDUMU$slot $cx $yUnit w 32 l 2 nf 9 guard 0 conn_gates 1 viagate 0
        place_at sg13_lv_nmos XDUMT$slot [expr {$cx + 4.59}] $yCascode w 16 l 0.3 nf 18 guard 0 conn_gates 1 viagate 0
        place_at sg13_lv_nmos XDUMS$slot [expr {$cx + 8.16}] $ySwitch w 4 l 0.13 nf 10 guard 0 conn_gates 1 viagate 0
        rect metal1 $cx $yUnit [expr {$cx + $unitWidth}] [expr {$yUnit + 32.74}]
        rect metal1 [expr {$cx + 4.59}] $yCascode [expr {$cx + 4.59 + 12.54}] [expr {$yCascode + 16.74}]
        rect metal1 [expr {$cx + 8.16}] $ySwitch [expr {$cx + 8.16 + 5.4}] [expr {$ySwitch + 4.74}]
        set devices [list $cx [expr {$cx + $unitWidth}] 38.0 \
            [expr {$cx + 4.59}] [expr {$cx + 4.59 + 12.54}] 71.0 \
            [expr {$cx + 8.16}] [expr {$cx + 8.16 + 5.4}] 6.0]
        foreach {left right yMid} $devices {
            if {$slot == 0} {
                rect metal1 -3.6 [expr {$yMid - 0.3}] $left [expr {$yMid + 0.3}]
            } elseif {$slot == $boostFirst - 1} {
                rect metal1 $xTieBetween [expr {$yMid - 0.3}] $left [expr {$yMid + 0.3}]
            } else {
                rect metal1 $right [expr {$yMid - 0.3}] [expr {$arrayRight + 3.6}] [expr {$yMid + 0.3}]
            }
        }
    }

    # Dummy rows above and below the columns
    for {set slot 0} {$slot < $slots} {incr slot} {
        set cx [expr {$slot * $pitch}]
        place_at sg13_lv_nmos XDUML$slot $cx $yDummyLow w 2 l 2 nf 9 guard 0 conn_gates 1 viagate 0
        place_at sg13_lv_nmos XDUMH$slot $cx $yDummyHigh w 2 l 2 nf 9 guard 0 conn_gates 1 viagate 0
    }
    rect metal1 -3.6 $yDummyLow [expr {$arrayRight + 3.6}] [expr {$yDummyLow + 2.74}]
    rect metal1 -3.6 $yDummyHigh [expr {$arrayRight + 3.6}] [expr {$yDummyHigh + 2.74}]

    # Substrate ring on VSS
    set ringLow -3.6
    set ringHigh 87.6
    set ringRight [expr {$arrayRight + 3.6}]
    foreach {x1 y1 x2 y2} [list -3.6 $ringLow $ringRight [expr {$ringLow + 0.6}] \
            -3.6 [expr {$ringHigh - 0.6}] $ringRight $ringHigh \
            -3.6 $ringLow -3.0 $ringHigh \
            [expr {$ringRight - 0.6}] $ringLow $ringRight $ringHigh] {
        rect psd $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list -3.2 [expr {$ringLow + 0.2}] [expr {$ringRight - 0.2}] [expr {$ringLow + 0.4}] \
            -3.2 [expr {$ringHigh - 0.4}] [expr {$ringRight - 0.2}] [expr {$ringHigh - 0.2}] \
            -3.4 [expr {$ringLow + 0.2}] -3.2 [expr {$ringHigh - 0.2}] \
            [expr {$ringRight - 0.4}] [expr {$ringLow + 0.2}] [expr {$ringRight - 0.2}] [expr {$ringHigh - 0.2}]] {
        rect psc $x1 $y1 $x2 $y2
    }

    # Tie the substrate in every column gap
    # The tie's Metal1 stops short of the gate and CASB rails, and Metal2
    # bridges join its pieces, except in the first gap of each array, which
    # the gate and CASB stubs cross on Metal2.
    for {set gap 0} {$gap < $slots - 1} {incr gap} {
        set xt [expr {$gap * $pitch + $unitWidth + ($pitch - $unitWidth) / 2.0}]
        rect psd [expr {$xt - 0.3}] $ringLow [expr {$xt + 0.3}] $ringHigh
        foreach {low high} [list $ringLow 54.2 54.98 79.2 79.98 $ringHigh] {
            rect metal1 [expr {$xt - 0.3}] $low [expr {$xt + 0.3}] $high
            rect psc [expr {$xt - 0.1}] [expr {$low + 0.2}] [expr {$xt + 0.1}] [expr {$high - 0.2}]
        }
        if {$gap != 0 && $gap != $boostFirst - 1} {
            foreach {low high} {53.9 55.3 78.9 80.3} {
                cut via1 $xt $low
                cut via1 $xt $high
                rect metal2 [expr {$xt - 0.15}] [expr {$low - 0.2}] [expr {$xt + 0.15}] [expr {$high + 0.2}]
            }
        }
    }

    # VSS band over the switch sources, tied to the ring at both ends
    # TopMetal1 carries most of each band's current. Metal resistance is not
    # extracted, and the saturation row leaves the straps only a few millivolts.
    foreach layer {metal3 metal4 metal5 metal6} {
        rect $layer -3.6 -1.5 $ringRight 4.9
    }
    rect via3 -2.6 -1.3 [expr {$ringRight - 0.6}] 3.9
    rect via4 -2.6 -1.3 [expr {$ringRight - 0.6}] 3.9
    rect via5 -2.6 -0.5 [expr {$ringRight - 1.0}] 3.9
    foreach x [list -3.3 [expr {$ringRight - 0.3}]] {
        rect metal2 [expr {$x - 0.3}] -1.0 [expr {$x + 0.3}] 4.0
        rect via1 [expr {$x - 0.1}] -0.8 [expr {$x + 0.1}] 1.0
        rect via2 [expr {$x - 0.1}] 2.0 [expr {$x + 0.1}] 3.8
    }
    rect metal4 9.75 [track_y VSS] 10.25 -1.3
    cut via3 10.0 [expr {[track_y VSS] + 0.25}]
    track_use VSS 10.0
    pin VSS metal5 0.0 -1.0 20.0 4.0

    # TAIL band over the cascode drains
    foreach layer {metal3 metal4 metal5 metal6} {
        rect $layer -0.5 78.4 [expr {$arrayRight + 0.5}] 86.0
    }
    rect via3 -0.3 79.2 [expr {$arrayRight + 0.3}] 85.8
    rect via4 -0.3 79.2 [expr {$arrayRight + 0.3}] 85.8
    rect via5 0.5 79.4 [expr {$arrayRight - 0.5}] 85.0
    # Put the TAIL port over the middle of the code array, because the code
    # steps need equal band drops more than the boost group does
    set xTail [expr {(($boostFirst - 1) * $pitch + $unitWidth) / 2.0}]
    pin TAIL metal5 [expr {$xTail - 10.0}] 80.0 [expr {$xTail + 10.0}] 85.0

    # Periphery below the channel
    set top [expr {[track_y [lindex $trackNets end]] - 2.8}]
    set x 30.0
    set x [mos XREFSW nmos 4.4 0.13 1 $x $top REFSRC VDD VSS]
    set x [mos XREFBOT nmos 32 2 1 $x $top REFMID GATE REFSRC]
    set x [mos XREFTOP nmos 16 0.3 2 $x $top GATE IREF REFMID]
    set x [mos XTAPSW nmos 4.4 0.13 1 $x $top TAPSRC ENI VSS]
    set x [mos XTAPBOT nmos 32 2 1 $x $top TAPMID GATE TAPSRC]
    set x [mos XTAPTOP nmos 16 0.3 2 $x $top VBP IREF TAPMID]
    set x [mos XVBNDIODE nmos 4 1 1 $x $top VBN VBN VSS]
    set x [mos XVBNOFF nmos 0.5 0.13 1 $x $top VBN ENB VSS]
    set x [mos XENINVN nmos 0.5 0.13 1 $x $top ENB EN VSS]
    set x [mos XENBUFN nmos 2 0.13 1 $x $top ENI ENB VSS]
    foreach bit {0 1 2 3 B} {
        set in [expr {$bit eq "B" ? "BOOST" : "CODE$bit"}]
        set x [mos XNAND${bit}NA nmos 1 0.13 1 $x $top ${in}B $in NAND${bit}M]
        set x [mos XNAND${bit}NB nmos 1 0.13 1 $x $top NAND${bit}M EN VSS]
        set x [mos XBUF${bit}N nmos 2 0.13 1 $x $top ON$bit ${in}B VSS]
    }

    # Tie the substrate above and below the NMOS, within 20 um of every device (LU.b)
    set tieLeft 27.6
    set tieRight [expr {$x - 2.5}]
    set tieLow [expr {$top - 35.0}]
    foreach yTie [list [expr {$top + 0.6}] $tieLow] {
        rect psd $tieLeft $yTie $tieRight [expr {$yTie + 0.6}]
        rect metal1 $tieLeft $yTie $tieRight [expr {$yTie + 0.6}]
        rect psc [expr {$tieLeft + 0.2}] [expr {$yTie + 0.2}] [expr {$tieRight - 0.2}] [expr {$yTie + 0.4}]
    }
    rect metal1 $tieLeft $tieLow [expr {$tieLeft + 0.6}] [expr {$top + 1.2}]
    set xTie [expr {$tieLeft + 0.3}]
    drop_up VSS $xTie [stack $xTie [expr {$top + 0.9}] 1 4]

    # PMOS in one well, tapped along its bottom
    set wellLeft [expr {$x - 1.5}]
    set x [expr {$wellLeft + 3.5}]
    set x [mos XVBPDIODE pmos 8 1 1 $x $top VBP VBP VDD]
    set x [mos XVBNFEED pmos 8 1 1 $x $top VBN VBP VDD]
    set x [mos XIBC pmos 8 1 10 $x $top IBC VBP VDD]
    set xIbc [expr {$x - 5.0}]
    set x [mos XVBPOFF pmos 1 0.13 1 $x $top VBP ENI VDD]
    set x [mos XENINVP pmos 1 0.13 1 $x $top ENB EN VDD]
    set x [mos XENBUFP pmos 2 0.13 2 $x $top ENI ENB VDD]
    foreach bit {0 1 2 3 B} {
        set in [expr {$bit eq "B" ? "BOOST" : "CODE$bit"}]
        set x [mos XNAND${bit}PA pmos 1 0.13 1 $x $top ${in}B $in VDD]
        set x [mos XNAND${bit}PB pmos 1 0.13 1 $x $top ${in}B EN VDD]
        set x [mos XBUF${bit}P pmos 2 0.13 2 $x $top ON$bit ${in}B VDD]
    }
    set wellRight [expr {$x - 2.0}]
    set yTap [expr {$top - 8.0 - 3.0}]
    rect nwell $wellLeft [expr {$yTap - 0.7}] $wellRight [expr {$top + 1.0}]
    rect nsd [expr {$wellLeft + 0.5}] $yTap [expr {$wellRight - 0.5}] [expr {$yTap + 0.6}]
    rect metal1 [expr {$wellLeft + 0.5}] $yTap [expr {$wellRight - 0.5}] [expr {$yTap + 0.6}]
    rect nsc [expr {$wellLeft + 0.7}] [expr {$yTap + 0.2}] [expr {$wellRight - 0.7}] [expr {$yTap + 0.4}]
    set xWellTap [expr {$wellLeft + 1.0}]
    drop_up VDD $xWellTap [stack $xWellTap [expr {$yTap + 0.3}] 1 4]

    # Resistors and capacitors
    set x [expr {$x + 2.0}]
    set x [resistor rppd XRSHIFT 1 72 $x $top IREF GATE]
    set x [resistor rhigh XRCAS 0.5 15 $x $top IREF CASB]
    set x [resistor rppd XRGB 1 10 $x $top GATE GATEB]
    set x [mim XCCAS 30 $x $top IREF VSS]
    set x [mim XCCASB 30 $x $top CASB VSS]
    set x [mim XCVBN 20 $x $top VBN VSS]
    set x [mim XCVBP 20 $x $top VDD VBP]

    # Channel tracks
    foreach net [array names trackSpan] {
        lassign $trackSpan($net) low high
        set yt [track_y $net]
        rect metal3 [expr {$low - 0.4}] $yt [expr {$high + 0.4}] [expr {$yt + 0.5}]
    }

    # Ports on the tracks and straps
    foreach net {VDD IREF EN BOOST VBN VBP CODE0 CODE1 CODE2 CODE3} {
        lassign $trackSpan($net) low high
        set yt [track_y $net]
        pin $net metal3 [expr {$low - 0.4}] $yt [expr {$low + 0.6}] [expr {$yt + 0.5}]
    }
    pin IBC metal3 [expr {$xIbc - 10.0}] [expr {$top + 0.56}] [expr {$xIbc - 8.0}] [expr {$top + 1.06}]

    # Place the resistor markers
    place_markers cultrim_dac

    select top cell
    puts "cultrim_dac: [box values]"
    gds write cultrim_dac
} err]} {
    puts stderr "cultrim_dac: $err"
    exit 1
}
quit -noprompt
