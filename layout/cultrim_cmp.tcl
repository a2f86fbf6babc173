# Cultrim start-up comparator layout

source [file join [file dirname [file normalize [info script]]] markers.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Every length below is in microns. The devices stand in rows, each with a
# channel of Metal3 tracks below it, as in the detector. Diffusion and body
# terminals drop on Metal4 into the channel below their row, gates rise into
# the channel above. The track order of each channel and the place of each
# Metal4 trunk that joins a net's channels are given by hand below.

# Device rows from the bottom up
# MOS: name kind w l nf even odd gate body, the even diffusions counted from
# the left, w per finger, and a diffusion net marked ^ rising into the
# channel above. Resistors lie on their sides: name rppd w l left
# right. Each follower, each side's sinks and each pair device is split into
# two, so that the matched sets interleave. The pair's dummies have every
# terminal on VDD, which LVS drops as shorted devices. The two gain loads are
# drawn as one device of two fingers round a shared drain, to halve the
# drain on STAGE. Each stage's gates rise into the channel that the stage
# before drops its drains into, so the output inverter stands lowest, then
# the gain stage and the loads, the pair with its tail, the followers with
# their sinks, and the sinks' diode with the resistors on top. The diode's
# three fingers stand over the middle of the sinks.
set rows {
    {
        {XMOUTN nmos 1 0.13 1 OUT VSS STAGE VSS}
        {XMOUTP pmos 2 0.13 1 OUT VDD STAGE VDD}
        {XMHYST nmos 4 0.13 1 SHIFTMID LOWR OUT VSS}
    }
    {
        {XMLOADR nmos 4 2 1 DRAINR^ VSS DRAINR VSS}
        {XMLOADH nmos 4 2 1 VSS DRAINH^ DRAINR VSS}
        {XMGAIN nmos 2 0.5 1 VSS STAGE DRAINH VSS}
        {XMGAINLOAD pmos 8 1 2 VDD STAGE VBP VDD}
    }
    {
        {XMTAIL1 pmos 8 1 1 TAIL VDD VBP VDD}
        {XMTAIL2 pmos 8 1 1 TAIL VDD VBP VDD}
        {XMTAIL3 pmos 8 1 1 TAIL VDD VBP VDD}
        {XMTAIL4 pmos 8 1 1 TAIL VDD VBP VDD}
        {XMDUML pmos 4 1 1 VDD VDD VDD VDD}
        {XMPAIRR_1 pmos 4 1 2 TAIL DRAINR LOWR TAIL}
        {XMPAIRH_1 pmos 4 1 2 TAIL DRAINH LOWH TAIL}
        {XMPAIRH_2 pmos 4 1 2 TAIL DRAINH LOWH TAIL}
        {XMPAIRR_2 pmos 4 1 2 TAIL DRAINR LOWR TAIL}
        {XMDUMR pmos 4 1 1 VDD VDD VDD VDD}
    }
    {
        {XMSINKR_1 nmos 8 4 2 VSS LOWR SINKGATE VSS}
        {XMSINKH_1 nmos 8 4 2 VSS LOWH SINKGATE VSS}
        {XMFOLLOWR_1 nmos 8 1 2 VDD SHIFTR REPOUT VSS}
        {XMFOLLOWH_1 nmos 8 1 2 VDD LOWH HOLDOUT VSS}
        {XMFOLLOWH_2 nmos 8 1 2 VDD LOWH HOLDOUT VSS}
        {XMFOLLOWR_2 nmos 8 1 2 VDD SHIFTR REPOUT VSS}
        {XMSINKH_2 nmos 8 4 2 VSS LOWH SINKGATE VSS}
        {XMSINKR_2 nmos 8 4 2 VSS LOWR SINKGATE VSS}
    }
    {
        {XRHYST rppd 2 4.5 SHIFTMID LOWR}
        {XMREF pmos 8 1 2 VDD SINKGATE VBP VDD}
        {XMDIODE nmos 8 4 3 VSS SINKGATE SINKGATE VSS}
        {XRSHIFT rppd 2 29.1 SHIFTR SHIFTMID}
    }
}

# Shift of each row from the centre line, and the edge that its devices
# align to, the one that faces STAGE or DRAINH
set shifts {19.5 11 0 0 8}
set aligns {top top bottom centre centre}

# Tracks of each channel from the bottom up, a number being extra space
# Nets that only rise into a channel lie below those that only drop into
# it, and the nets that do both lie between, so that no stub crosses a
# track end of another net on Metal4. DRAINH keeps its neighbours 2 um
# away, because each 10 fF on it adds about 0.9 ns to the delay.
set channels {
    {OUT VSS VDD SHIFTMID LOWR}
    {OUT STAGE VSS VDD}
    {VBP DRAINR 1.2 DRAINH 1.2 TAIL VDD}
    {VBP LOWH LOWR VDD SHIFTR VSS}
    {REPOUT HOLDOUT SINKGATE SHIFTR SHIFTMID LOWR VSS VDD}
    {SINKGATE VBP}
}

# Metal4 trunks: net and place, left of the rows by their order, or in the
# gap right of a device
# OUT rises through the gap beside the inverter. VBN has no device, so its
# trunk is only a pad for the port.
set trunks {
    {LOWR left} {SHIFTR left} {SHIFTMID left} {VBP left} {SINKGATE left}
    {VDD left} {VSS left} {VBN left} {HOLDOUT left} {REPOUT left}
    {OUT {gap XMOUTP}}
}
set ports {VDD VSS HOLDOUT REPOUT VBN VBP OUT}

# Outline half width and half height of a device
proc outline {device} {
    lassign $device name kind width length
    if {$kind eq "rppd"} {
        return [list [expr {$length / 2.0 + 1.2}] [expr {$width / 2.0 + 1.0}]]
    }
    set fingers [lindex $device 4]
    set diffusion [expr {($fingers * ($length + 0.38) + 0.3) / 2}]
    return [list [expr {$diffusion + 0.9}] [expr {$width / 2.0 + 1.1}]]
}

# Terminal stubs of a device: net, x, the y it starts from, and up or down
proc stubs {device x y} {
    lassign $device name kind
    set result {}
    if {$kind eq "rppd"} {
        lassign $device name kind width length left right
        lappend result [list $left [expr {$x - $length / 2.0 - 0.24}] $y down]
        lappend result [list $right [expr {$x + $length / 2.0 + 0.24}] $y down]
        return $result
    }
    lassign $device name kind width length fingers even odd gate body
    set pitch [expr {$length + 0.38}]
    set span [expr {$fingers * $pitch / 2.0}]
    set top [expr {$y + $width / 2.0 - 0.28}]
    set foot [expr {$y - $width / 2.0 + 0.28}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        set px [expr {$x + ($k - $fingers / 2.0) * $pitch}]
        if {[string index $net end] eq "^"} {
            lappend result [list [string range $net 0 end-1] $px [expr {$top - 0.25}] up]
        } else {
            lappend result [list $net $px [expr {$foot + 0.25}] down]
        }
    }
    lappend result [list $gate [gate_x $x $length $fingers] [gate_y $y $width $length] up]
    lappend result [list $body [expr {$x + $span + 0.7}] $y down]
    return $result
}

# Gate contact point above the diffusion
# From 0.5 um length the PCell's Metal2 gate bar lies 0.15 um from the
# diffusion strips (M2.b), so those gates stay on Metal1 and take a Via1
# of their own.
proc gate_y {y width length} {
    if {$length >= 0.5} {
        return [expr {$y + $width / 2.0 + 0.21}]
    }
    return [expr {$y + $width / 2.0 + 0.22}]
}

# Gate contact place along the row
# An even finger count puts a diffusion strip under the centre, so the
# contact moves over the next finger.
proc gate_x {x length fingers} {
    if {$fingers % 2} {
        return $x
    }
    return [expr {$x + ($length + 0.38) / 2.0}]
}

# Draw a device and the terminals that its stubs start from
proc draw {device x y} {
    lassign $device name kind
    if {$kind eq "rppd"} {
        lassign $device name kind width length
        place rppd $name $x $y w $width l $length bar 0
        select cell $name
        rotate 90
        centre $name $x $y
        set along [expr {$length / 2.0 + 0.61}]
        set across [expr {$width / 2.0 + 0.18}]
        lappend ::markers 111 [list [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]]
        foreach stub [stubs $device $x $y] {
            stack [lindex $stub 1] [lindex $stub 2] 2 4
        }
        return
    }

    # Gate contacts at both ends, because with one the guard ring leaves the
    # far end of the gate short of pSD (pSD.i, pSD.j)
    lassign $device name kind width length fingers
    set viagate [expr {$length >= 0.5 ? 0 : 100}]
    place sg13_lv_$kind $name $x $y w $width l $length nf $fingers guard 1 \
        conn_gates 1 topc 1 botc 1 viagate $viagate
    set pitch [expr {$length + 0.38}]
    set span [expr {$fingers * $pitch / 2.0}]

    # Diffusions onto Metal3, a short pad at the end of each strip that
    # faces its channel
    # Pads load the pair's drains less than bands over the whole device would.
    foreach stub [lrange [stubs $device $x $y] 0 $fingers] {
        lassign $stub net px py
        rect metal3 [expr {$px - 0.145}] [expr {$py - 0.25}] [expr {$px + 0.145}] [expr {$py + 0.25}]
        cut via2 $px $py
    }

    # Gate bar up to Metal3
    # Under 1 um length the diffusion strips stand closer to the gate, so
    # the pads narrow and the Metal2 pad grows upwards to keep its area.
    set edge [expr {$y + $width / 2.0}]
    set bar [gate_y $y $width $length]
    set gx [gate_x $x $length $fingers]
    if {$length >= 1.0} {
        rect metal1 [expr {$gx - 0.25}] [expr {$edge + 0.08}] [expr {$gx + 0.25}] [expr {$edge + 0.33}]
        cut via1 $gx $bar
        rect metal2 [expr {$gx - 0.25}] [expr {$edge + 0.06}] [expr {$gx + 0.25}] [expr {$edge + 0.35}]
    } elseif {!$viagate} {
        rect metal1 [expr {$gx - 0.16}] [expr {$edge + 0.10}] [expr {$gx + 0.16}] [expr {$edge + 0.33}]
        cut via1 $gx $bar
        rect metal2 [expr {$gx - 0.16}] [expr {$edge + 0.08}] [expr {$gx + 0.16}] [expr {$edge + 0.56}]
    }
    cut via2 $gx $bar
    rect metal3 [expr {$gx - 0.3}] $edge [expr {$gx + 0.3}] [expr {$edge + 0.41}]

    finish_mos $device $x $y $span $viagate
}

# Record a vertical Metal4 piece for the crossing check
proc piece {net x y1 y2} {
    lappend ::pieces [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

set markers {}
set pieces {}
set gap 2.0
set pitch 0.8
set track_width 0.3

if {[catch {

    load cultrim_cmp -silent
    snap internal

    # Row widths and heights
    lassign [row_sizes $rows $gap] widest sizes
    set centre [expr {$widest / 2.0 + 1.0}]

    # Channels and rows from the bottom up, and the channel above the top
    # row for that row's gates
    set count [llength $rows]
    set base 0.0
    set row_y {}
    for {set index 0} {$index < [llength $channels]} {incr index} {
        set level [expr {$base + 0.6}]
        foreach net [lindex $channels $index] {
            if {[string is double -strict $net]} {
                set level [expr {$level + $net}]
                continue
            }
            set track_y($index,$net) $level
            set level [expr {$level + $pitch}]
        }
        set base [expr {$level - $pitch + 1.2}]
        if {$index == $count} {
            break
        }
        set half_height [lindex $sizes $index 1]
        lappend row_y [expr {$base + $half_height}]
        set base [expr {$base + 2 * $half_height}]
    }

    # Draw each row centred on the centre line, and its stubs
    array set span {}
    array set vias {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$centre + [lindex $shifts $index] - [lindex $sizes $index 0] / 2.0}]
        set row_half [lindex $sizes $index 1]
        foreach device [lindex $rows $index] {
            lassign [outline $device] half_width half_height
            set x [expr {$x + $half_width}]
            set name [lindex $device 0]
            set right($name) [expr {$x + $half_width}]
            set y [lindex $row_y $index]
            switch [lindex $aligns $index] {
                top {set y [expr {$y + $row_half - $half_height}]}
                bottom {set y [expr {$y - $row_half + $half_height}]}
            }
            draw $device $x $y
            puts "cultrim_cmp: $name at [format {%.2f %.2f} $x $y]"
            foreach stub [stubs $device $x $y] {
                lassign $stub net sx sy direction
                set channel [expr {$direction eq "up" ? $index + 1 : $index}]
                set key $channel,$net
                if {![info exists track_y($key)]} {
                    error "$name has $net on no track of channel $channel"
                }
                set ty $track_y($key)
                if {$direction eq "up"} {
                    rect metal4 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$ty + 0.15}]
                } else {
                    rect metal4 [expr {$sx - 0.1}] [expr {$ty - 0.15}] [expr {$sx + 0.1}] [expr {$sy + 0.15}]
                }
                piece $net $sx $sy $ty

                land vias span $key $sx $ty
            }
            set x [expr {$x + $half_width + $gap}]
        }
    }

    # Trunk places
    set left_x 1.0
    foreach size $sizes shift $shifts {
        set left_x [expr {min($left_x, $centre + $shift - [lindex $size 0] / 2.0)}]
    }
    set left_x [expr {$left_x - 2.0}]
    foreach entry $trunks {
        lassign $entry net where
        if {$where eq "left"} {
            set trunk($net) $left_x
            set left_x [expr {$left_x - $pitch}]
        } else {
            set trunk($net) [expr {$right([lindex $where 1]) + $gap / 2.0}]
        }
    }

    # Tracks, each from its last stub to its trunk if it has one
    foreach key [array names span] {
        lassign [split $key ,] channel net
        lassign $span($key) low high
        set ty $track_y($key)
        if {[info exists trunk($net)]} {
            set low [expr {min($low, $trunk($net))}]
            set high [expr {max($high, $trunk($net))}]
            cut via3 $trunk($net) $ty
            lappend trunk_y($net) $ty
        }
        rect metal3 [expr {$low - 0.3}] [expr {$ty - $track_width / 2}] [expr {$high + 0.3}] [expr {$ty + $track_width / 2}]
    }
    foreach key [array names track_y] {
        if {![info exists span($key)]} {
            error "track $key has no stub"
        }
    }
    foreach net [array names trunk] {
        if {![info exists trunk_y($net)]} {
            set trunk_y($net) [lindex $row_y 0]
        }
        set ys [lsort -real $trunk_y($net)]
        set low [expr {[lindex $ys 0] - 0.45}]
        set high [expr {[lindex $ys end] + 0.45}]
        rect metal4 [expr {$trunk($net) - 0.15}] $low [expr {$trunk($net) + 0.15}] $high
        piece $net $trunk($net) $low $high
    }

    # Check that no Metal4 piece meets one of another net
    foreach one $pieces {
        lassign $one net x low high
        foreach other $pieces {
            lassign $other net2 x2 low2 high2
            if {$net2 ne $net && abs($x - $x2) < 0.46 && $low < $high2 + 0.5 && $low2 < $high + 0.5} {
                error "Metal4 of $net and $net2 meet at x $x, y $low to $high"
            }
        }
    }

    # Ports at the lower end of each one's trunk
    set index 1
    foreach net $ports {
        set ty [lindex [lsort -real $trunk_y($net)] 0]
        port_label $net metal4 [expr {$trunk($net) - 0.15}] [expr {$ty - 0.15}] \
            [expr {$trunk($net) + 0.15}] [expr {$ty + 0.15}] $index
        incr index
    }

    # Place the resistor markers
    place_markers cultrim_cmp

    select top cell
    puts "cultrim_cmp: [box values]"
    gds write cultrim_cmp.gds
} message]} {
    puts stderr "cultrim_cmp: $message"
    exit 1
}
quit -noprompt
