# Cultrim clock buffer layout

source [file join [file dirname [file normalize [info script]]] markers.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Every length below is in microns. XMP's half lies at negative x and XMN's
# half is its mirror image, so each step of a half takes its side's sign
# (-1 or 1) and distances from the centre line.

# Stack vias from metal lo to metal hi on a square centred at x, y
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        set upper [expr {$level + 1}]
        rect metal$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect metal$upper [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Place a kit device with the centre of its outline at x, y
proc place {kind name x y halfwidth halfheight args} {
    box values [um [expr {$x - $halfwidth}]] [um [expr {$y - $halfheight}]] \
        [um [expr {$x - $halfwidth}]] [um [expr {$y - $halfheight}]]
    magic::gencell sg13g2::$kind $name {*}$args
    centre $name $x $y
}

# NMOS with joined gates, gate bar on top or bottom, width per finger
proc nmos {name x y width length fingers gate args} {
    set top [expr {$gate eq "top"}]
    set pitch [expr {$length + 0.38}]
    place sg13_lv_nmos $name $x $y [expr {($fingers * $pitch + 0.3) / 2}] [expr {($width + 0.55) / 2}] \
        w $width l $length nf $fingers guard 0 conn_gates 1 topc $top botc [expr {!$top}] {*}$args
}

# M3 bands over a device's diffusions, upper and lower, with via2 on each pad
# The diffusions of parity `up` (0 for the even ones) get the upper band.
proc bands {x y width length fingers gate up} {
    if {$gate eq "top"} {
        set low [expr {$y - $width / 2 + 0.04}]
        set high [expr {$y + $width / 2 - 0.23}]
        set mid [expr {$y - 0.095}]
    } else {
        set low [expr {$y - $width / 2 + 0.23}]
        set high [expr {$y + $width / 2 - 0.04}]
        set mid [expr {$y + 0.095}]
    }
    set pitch [expr {$length + 0.38}]
    set edge [expr {$fingers * $pitch / 2 + 0.1}]
    rect metal3 [expr {$x - $edge}] [expr {$mid + 0.125}] [expr {$x + $edge}] $high
    rect metal3 [expr {$x - $edge}] $low [expr {$x + $edge}] [expr {$mid - 0.125}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set pad [expr {$x + ($k - $fingers / 2.0) * $pitch}]
        if {$k % 2 == $up} {
            rect via2 [expr {$pad - 0.1}] [expr {$mid + 0.175}] [expr {$pad + 0.1}] [expr {$high - 0.05}]
        } else {
            rect via2 [expr {$pad - 0.1}] [expr {$low + 0.05}] [expr {$pad + 0.1}] [expr {$mid - 0.175}]
        }
    }
    return [list $low $mid $high]
}

# Gate bar of a device: lower and upper edge of the main part of its M2 strip
proc gatebar {y width gate} {
    if {$gate eq "top"} {
        return [list [expr {$y + $width / 2 + 0.025}] [expr {$y + $width / 2 + 0.225}]]
    }
    return [list [expr {$y - $width / 2 - 0.225}] [expr {$y - $width / 2 - 0.025}]]
}

# Gate bar of a device drawn with viagate 0: lower and upper edge of its M1
proc gatebar_m1 {y width gate} {
    if {$gate eq "top"} {
        return [list [expr {$y + $width / 2 + 0.02}] [expr {$y + $width / 2 + 0.23}]]
    }
    return [list [expr {$y - $width / 2 - 0.23}] [expr {$y - $width / 2 - 0.02}]]
}

# Resistors, with the marker shapes that Magic leaves out of their GDS
# Each returns its M2 terminal pads, upper and lower.
proc resistor {kind name x y width length} {
    place $kind $name $x $y [expr {$width / 2.0 + 0.56}] [expr {$length / 2.0 + 0.99}] \
        w $width l $length bar 0
    set shape [list [expr {$x - $width / 2.0 - 0.18}] [expr {$y - $length / 2.0 - 0.61}] \
        [expr {$x + $width / 2.0 + 0.18}] [expr {$y + $length / 2.0 + 0.61}]]
    lappend ::markers 111 $shape
    if {$kind eq "rhigh"} {
        lappend ::markers 7 $shape
    }
    return [list [expr {$y + $length / 2.0 + 0.24}] [expr {$y - $length / 2.0 - 0.24}]]
}

proc cap {name x y size} {
    set half [expr {$size / 2.0 + 0.6}]
    place cap_cmim $name $x $y $half $half w $size l $size
}

# Substrate tie row on Metal1
proc ties {x1 x2 y {metal_end 0}} {
    rect psubdiff $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    set reach [expr {max($metal_end, $x2)}]
    rect metal1 [expr {-$reach}] [expr {$y - 0.35}] $reach [expr {$y + 0.35}]
}

set markers {}

# Rows and columns
set pair_x 3.0
set pair_y 0.0
set load_y 7.0
set cap_x 25.0
set cap_y 5.0
set cap_size 5.8
set rg_y -14.3
set tail_x 11.2
set tail_y {-9.0 -17.0}
set tie_y {-3.5 -13.0 -35.0}
set bias_y -32.0
set feed_y -26.5
set vbn_x 22.6
set rail_x 23.3
set switch_x -3.0
set switch_y -23.5
set inverter_x -6.5
set inverter_y -22.84
set supply_y -20.5
set pull_y -29.3
set tap_y -27.0
set en_x -7.85
set en_y -25.5

if {[catch {

    load cultrim_buf -silent
    snap internal

    foreach side {-1 1} half {P N} load {N P} {
        set px [expr {$side * $pair_x}]

        # Pair device, drains on its two inner diffusions
        nmos XM$half $px $pair_y 2.0 0.13 4 bottom
        lassign [bands $px $pair_y 2.0 0.13 4 bottom 1] low mid high
        lassign [gatebar $pair_y 2.0 bottom] gate_low gate_high

        # Load above its own drain, VDD on top
        lassign [resistor rppd XRL$load $px $load_y 2.0 3.85] pad_high pad_low
        srect $side metal3 [expr {$pair_x - 0.7}] [expr {$mid + 0.125}] [expr {$pair_x + 0.7}] [expr {$pad_low + 0.2}]
        srect $side via2 [expr {$pair_x - 0.4}] [expr {$pad_low - 0.1}] [expr {$pair_x + 0.4}] [expr {$pad_low + 0.1}]
        srect $side via2 [expr {$pair_x - 0.4}] [expr {$pad_high - 0.1}] [expr {$pair_x + 0.4}] [expr {$pad_high + 0.1}]

        # Gate line out to the coupling capacitor and the gate resistor
        srect $side metal2 $pair_x $gate_low [expr {$cap_x + 0.3}] $gate_high
        set gate_y [expr {($gate_low + $gate_high) / 2}]
        stack [expr {$side * $cap_x}] $gate_y 2 5
        cap XCC$half [expr {$side * $cap_x}] $cap_y $cap_size
        srect $side metal5 [expr {$cap_x - 0.3}] $gate_y [expr {$cap_x + 0.3}] [expr {$cap_y - $cap_size / 2}]
        lassign [resistor rhigh XRG$half [expr {$side * $cap_x}] $rg_y 0.5 25] rg_high rg_low
        srect $side metal2 [expr {$cap_x - 0.18}] $rg_high [expr {$cap_x + 0.18}] $gate_y

        # Gate resistor's far end down to the BIAS line
        srect $side metal2 [expr {$cap_x - 0.18}] [expr {$bias_y - 0.2}] [expr {$cap_x + 0.18}] $rg_low
        srect $side via2 [expr {$cap_x - 0.1}] [expr {$bias_y - 0.1}] [expr {$cap_x + 0.1}] [expr {$bias_y + 0.1}]

        # Top plate tab for the resonator node
        srect $side metal6 [expr {$cap_x - 1.0}] [expr {$cap_y + 1.5}] [expr {$cap_x + 1.0}] [expr {$cap_y + 5.5}]

        # Tail devices, upper row gate on top, lower row gate below
        # At 1 um length the PCell's Metal2 gate bar lies 0.15 um from the
        # diffusion strips (M2.b), so the gates stay on Metal1.
        set tx [expr {$side * $tail_x}]
        lassign $tail_y upper_y lower_y
        nmos XTAIL${half}_1 $tx $upper_y 4.0 1.0 15 top viagate 0
        bands $tx $upper_y 4.0 1.0 15 top 0
        nmos XTAIL${half}_2 $tx $lower_y 4.0 1.0 15 bottom viagate 0
        bands $tx $lower_y 4.0 1.0 15 bottom 0

        # SRC up from the upper row into the pair's sources
        srect $side metal3 [expr {$pair_x - 0.7}] [expr {$upper_y + 1.0}] [expr {$pair_x + 0.7}] [expr {$low + 0.3}]

        # SRC straps from the lower row to the upper row over the VSS fill
        foreach strap {5.7 16.7} {
            srect $side metal4 [expr {$strap - 0.5}] [expr {$lower_y - 1.6}] [expr {$strap + 0.5}] [expr {$upper_y + 1.6}]
            srect $side via3 [expr {$strap - 0.3}] [expr {$lower_y - 1.5}] [expr {$strap + 0.3}] [expr {$lower_y - 0.3}]
            srect $side via3 [expr {$strap - 0.3}] [expr {$upper_y + 0.3}] [expr {$strap + 0.3}] [expr {$upper_y + 1.5}]
        }

        # VBN from both gate bars to the side line
        foreach y $tail_y gate {top bottom} {
            lassign [gatebar_m1 $y 4.0 $gate] bar_low bar_high
            srect $side metal1 0.0 $bar_low $vbn_x $bar_high
            stack [expr {$side * $vbn_x}] [expr {($bar_low + $bar_high) / 2}] 1 4
        }
        srect $side metal4 [expr {$vbn_x - 0.3}] -19.4 [expr {$vbn_x + 0.3}] -6.6

        # Tie rail down the side, joining the three tie rows
        srect $side metal1 [expr {$rail_x - 0.2}] [expr {[lindex $tie_y 2] - 0.35}] [expr {$rail_x + 0.2}] [expr {[lindex $tie_y 0] + 0.35}]
    }

    # Join the two halves' SRC across the centre line in both rows
    lassign $tail_y upper_y lower_y
    rect metal3 -1.0 [expr {$upper_y + 0.03}] 1.0 [expr {$upper_y + 1.77}]
    rect metal3 -1.0 [expr {$lower_y - 1.77}] 1.0 [expr {$lower_y - 0.03}]

    # Tail sources into the fill between the rows, tied down to its tie row
    rect metal3 -21.65 -15.04 21.65 -10.96
    foreach x {2.0 5.0 8.0 11.0 14.0 17.0 20.0} {
        stack $x [lindex $tie_y 1] 1 3
        stack -$x [lindex $tie_y 1] 1 3
    }

    # Substrate tie rows
    foreach y $tie_y {
        ties -21.6 21.6 $y [expr {$rail_x + 0.2}]
    }

    # VDD bus over the loads, down the centre line to the feed switch
    rect metal3 -3.7 [expr {$load_y + 1.85}] 3.7 [expr {$load_y + 2.5}]
    stack 0.0 [expr {$load_y + 2.165}] 3 5
    rect metal5 -0.3 [expr {$supply_y - 0.3}] 0.3 [expr {$load_y + 2.165}]
    lassign [resistor rhigh XRFEED 0.0 $feed_y 0.5 9] feed_high feed_low

    # BIAS line under the replica
    rect metal3 [expr {-$cap_x - 0.3}] [expr {$bias_y - 0.25}] [expr {$cap_x + 0.3}] [expr {$bias_y + 0.25}]
    rect metal2 -0.18 [expr {$bias_y - 0.2}] 0.18 $feed_low
    rect via2 -0.1 [expr {$bias_y - 0.1}] 0.1 [expr {$bias_y + 0.1}]

    # Replica of the pair, its drain tied to its gate
    # The PCell's own gate contact on a 0.3 um finger sits 0.16 um from the
    # diffusion contacts (M1.b, V1.b), so the gate is drawn without one and
    # contacted 0.55 um above the diffusion.
    set rep_x 3.5
    set rep_y -27.0
    place sg13_lv_nmos XREP $rep_x $rep_y 0.405 0.33 \
        w 0.3 l 0.13 nf 1 guard 0 conn_gates 1 topc 0 botc 0
    rect poly [expr {$rep_x - 0.065}] [expr {$rep_y + 0.16}] [expr {$rep_x + 0.065}] [expr {$rep_y + 0.7}]
    rect poly [expr {$rep_x - 0.15}] [expr {$rep_y + 0.7}] [expr {$rep_x + 0.15}] [expr {$rep_y + 1.0}]
    rect polycont [expr {$rep_x - 0.08}] [expr {$rep_y + 0.77}] [expr {$rep_x + 0.08}] [expr {$rep_y + 0.93}]
    rect metal1 [expr {$rep_x - 0.255}] [expr {$rep_y + 0.72}] [expr {$rep_x + 0.255}] [expr {$rep_y + 0.98}]
    rect via1 [expr {$rep_x - 0.13}] [expr {$rep_y + 0.75}] [expr {$rep_x + 0.13}] [expr {$rep_y + 0.95}]
    rect metal2 [expr {$rep_x - 0.7}] [expr {$rep_y + 0.7}] [expr {$rep_x + 0.255}] [expr {$rep_y + 1.0}]
    rect metal2 [expr {$rep_x - 0.7}] [expr {$rep_y - 0.145}] [expr {$rep_x - 0.155}] [expr {$rep_y + 1.0}]
    rect metal2 [expr {$rep_x - 0.7}] [expr {$bias_y - 0.2}] [expr {$rep_x - 0.3}] [expr {$rep_y - 0.1}]
    rect via2 [expr {$rep_x - 0.6}] [expr {$bias_y - 0.1}] [expr {$rep_x - 0.4}] [expr {$bias_y + 0.1}]

    # Widen the diffusion contacts' Metal1 to the least area (M1.d)
    foreach dx {-0.405 0.105} {
        rect metal1 [expr {$rep_x + $dx}] [expr {$rep_y - 0.6}] [expr {$rep_x + $dx + 0.3}] [expr {$rep_y + 0.0}]
    }

    # Tail finger replica as a diode, its drain tied to its gate
    set diode_x 7.0
    nmos XREPTAIL $diode_x $rep_y 4.0 1.0 1 top viagate 0
    rect metal1 [expr {$diode_x - 0.84}] [expr {$rep_y + 1.8}] [expr {$diode_x - 0.54}] [expr {$rep_y + 2.23}]
    rect metal2 [expr {$diode_x - 1.2}] [expr {$rep_y - 2.065}] [expr {$diode_x - 0.59}] [expr {$rep_y + 1.875}]

    # REPSRC from the replica's source to the diode
    rect metal2 [expr {$rep_x + 0.155}] [expr {$rep_y - 2.7}] [expr {$rep_x + 0.355}] [expr {$rep_y - 0.1}]
    rect metal2 [expr {$rep_x + 0.155}] [expr {$rep_y - 2.7}] [expr {$diode_x - 0.59}] [expr {$rep_y - 2.4}]
    rect metal2 [expr {$diode_x - 1.2}] [expr {$rep_y - 2.7}] [expr {$diode_x - 0.59}] [expr {$rep_y - 2.0}]

    # Diode source down to the lowest tie row
    set tie_low [lindex $tie_y 2]
    rect metal2 [expr {$diode_x + 0.59}] [expr {$tie_low - 0.25}] [expr {$diode_x + 0.79}] [expr {$rep_y - 2.0}]
    rect via1 [expr {$diode_x + 0.59}] [expr {$tie_low - 0.1}] [expr {$diode_x + 0.79}] [expr {$tie_low + 0.1}]

    # Place the feed switch and the inverter's PMOS in one well, tapped below
    place sg13_lv_pmos XFEEDSW $switch_x $switch_y 0.715 2.34 \
        w 4 l 0.13 nf 1 guard 0 conn_gates 1 topc 1 botc 0 viagate 0
    place sg13_lv_pmos XENINVP $inverter_x $inverter_y 0.715 0.84 \
        w 1 l 0.13 nf 1 guard 0 conn_gates 1 topc 1 botc 0 viagate 0
    rect nwell [expr {$inverter_x - 1.1}] [expr {$tap_y - 0.7}] [expr {$switch_x + 1.1}] [expr {$switch_y + 2.65}]
    rect nsd [expr {$inverter_x - 0.7}] $tap_y [expr {$switch_x + 0.4}] [expr {$tap_y + 0.6}]
    rect nsc [expr {$inverter_x - 0.5}] [expr {$tap_y + 0.2}] [expr {$switch_x + 0.2}] [expr {$tap_y + 0.4}]
    rect metal1 [expr {$inverter_x - 0.7}] $tap_y [expr {$switch_x + 0.4}] [expr {$tap_y + 0.6}]

    # Join both PMOS sources to the well tap
    rect metal1 [expr {$switch_x - 0.405}] $tap_y [expr {$switch_x - 0.105}] [expr {$switch_y - 1.96}]
    rect metal1 [expr {$inverter_x - 0.405}] $tap_y [expr {$inverter_x - 0.105}] [expr {$inverter_y - 0.46}]

    # Bring VDD from the centre line to the switch's source
    rect metal2 [expr {$switch_x - 0.355}] [expr {$switch_y + 1.9}] [expr {$switch_x - 0.155}] $supply_y
    stack [expr {$switch_x - 0.255}] $supply_y 2 5
    rect metal5 [expr {$switch_x - 0.555}] [expr {$supply_y - 0.3}] 0.3 [expr {$supply_y + 0.3}]

    # Run FEED from the switch's drain to the feed resistor's upper pad
    rect metal2 [expr {$switch_x + 0.155}] [expr {$feed_high - 0.185}] 0.18 [expr {$feed_high + 0.185}]

    # Place the inverter's NMOS and the BIAS pull-down below the well
    # A 0.5 um device's Metal2 strip is under the least area (M2.d), so each
    # source strip is lengthened.
    foreach name {XENINVN XBIASOFF} x [list $inverter_x $switch_x] {
        place sg13_lv_nmos $name $x $pull_y 0.405 0.525 \
            w 0.5 l 0.13 nf 1 guard 0 conn_gates 1 topc 1 botc 0 viagate 0
        rect metal1 [expr {$x - 0.405}] $tie_low [expr {$x - 0.105}] [expr {$pull_y - 0.275}]
        rect metal2 [expr {$x - 0.355}] [expr {$pull_y - 1.0}] [expr {$x - 0.155}] [expr {$pull_y + 0.125}]
    }

    # Drop the pull-down's drain onto the BIAS line
    rect metal2 [expr {$switch_x + 0.155}] $bias_y [expr {$switch_x + 0.355}] [expr {$pull_y + 0.125}]
    rect metal2 [expr {$switch_x + 0.075}] [expr {$bias_y - 0.2}] [expr {$switch_x + 0.435}] [expr {$bias_y + 0.3}]
    rect via2 [expr {$switch_x + 0.155}] [expr {$bias_y - 0.1}] [expr {$switch_x + 0.355}] [expr {$bias_y + 0.1}]

    # Join ENB from the inverter's drains to both gates it drives
    set enb_x [expr {$inverter_x + 0.255}]
    set enb_top [expr {$switch_y + 2.19}]
    set enb_low [expr {$pull_y + 0.375}]
    set enb_tap [expr {$enb_x + 0.7}]
    rect metal2 [expr {$enb_x - 0.1}] [expr {$pull_y - 0.315}] [expr {$enb_x + 0.1}] [expr {$enb_top + 0.2}]
    foreach x [list $enb_x $enb_tap] y [list $enb_top $enb_low] {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect metal1 $enb_x [expr {$switch_y + 2.11}] $switch_x [expr {$switch_y + 2.27}]
    rect metal2 $enb_x [expr {$enb_low - 0.2}] $enb_tap [expr {$enb_low + 0.2}]
    rect metal1 $enb_tap [expr {$pull_y + 0.295}] $switch_x [expr {$pull_y + 0.455}]

    # Take EN from both inverter gates to the left side on Metal3
    rect metal1 [expr {$en_x - 0.15}] [expr {$pull_y + 0.295}] [expr {$en_x + 0.15}] [expr {$inverter_y + 0.77}]
    rect metal1 $en_x [expr {$pull_y + 0.295}] $inverter_x [expr {$pull_y + 0.455}]
    rect metal1 $en_x [expr {$inverter_y + 0.61}] $inverter_x [expr {$inverter_y + 0.77}]
    stack $en_x $en_y 1 3
    rect metal3 -22.9 [expr {$en_y - 0.3}] $en_x [expr {$en_y + 0.3}]

    # Ports
    port_label VDD metal3 -1.0 [expr {$load_y + 1.85}] 1.0 [expr {$load_y + 2.5}] 1
    port_label VSS metal1 [expr {-$rail_x - 0.2}] [expr {[lindex $tie_y 1] - 0.35}] -21.0 [expr {[lindex $tie_y 1] + 0.35}] 2
    port_label XP metal6 [expr {-$cap_x - 1.0}] [expr {$cap_y + 4.0}] [expr {-$cap_x + 1.0}] [expr {$cap_y + 5.5}] 3
    port_label XN metal6 [expr {$cap_x - 1.0}] [expr {$cap_y + 4.0}] [expr {$cap_x + 1.0}] [expr {$cap_y + 5.5}] 4
    port_label OUTP metal3 [expr {$pair_x - 0.7}] 2.0 [expr {$pair_x + 0.7}] 3.0 5
    port_label OUTN metal3 [expr {-$pair_x - 0.7}] 2.0 [expr {-$pair_x + 0.7}] 3.0 6
    port_label VBN metal4 [expr {-$vbn_x - 0.3}] -13.5 [expr {-$vbn_x + 0.3}] -12.5 7
    port_label EN metal3 -22.9 [expr {$en_y - 0.3}] -21.9 [expr {$en_y + 0.3}] 8

    # Place the resistor markers
    place_markers cultrim_buf

    select top cell
    puts "cultrim_buf: [box values]"
    gds write cultrim_buf.gds
} message]} {
    puts stderr "cultrim_buf: $message"
    exit 1
}
quit -noprompt
