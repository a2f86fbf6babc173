# Cultrim amplitude detector layout

source [file join [file dirname [file normalize [info script]]] markers.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Every length below is in microns. The devices stand in rows, each with a
# channel of Metal3 tracks below it. Diffusion and body terminals drop on
# Metal4 into the channel below their row, gates and upper resistor ends rise
# into the channel above, and nets that reach more than one channel, or leave
# the block, join on a Metal4 trunk left of the rows.

# Turn a placed device by 90 degrees about its centre
proc turn {name x y} {
    select cell $name
    rotate 90
    centre $name $x $y
}

# Device table, one row a list from the bottom up
# MOS: name kind w l nf even odd gate body, the even diffusions counted
# from the left. Resistors: name kind w l upper lower, and "across" for one
# that lies on its side (upper end on the left). Capacitors: name cap_cmim
# size top bottom.
set rows {
    {
        {XMBIASSINK nmos 4 1 1 BIAS VSS VBN VSS}
        {XMTESTN nmos 1 0.13 1 TESTN VSS TEST VSS}
        {XMTESTP pmos 1 0.13 1 TESTN VDD TEST VDD}
        {XMPASSDN nmos 8 0.13 2 HOLDOUT ATD TEST VSS}
        {XMPASSDP pmos 8 0.13 2 HOLDOUT ATD TESTN VDD}
        {XMPASSRP pmos 8 0.13 2 REPOUT ATR TESTN VDD}
        {XMPASSRN nmos 8 0.13 2 REPOUT ATR TEST VSS}
    }
    {
        {XMBUFD1 pmos 8 1 1 HOLDTOP VDD VBP VDD}
        {XMBUFD2 pmos 8 1 1 HOLDTOP VDD VBP VDD}
        {XMBUFD3 pmos 8 1 1 HOLDTOP VDD VBP VDD}
        {XMBUFC pmos 10 0.2 12 HOLDOUT HOLDTOP REPLICA HOLDTOP}
        {XMBUFR1 pmos 8 1 1 VDD REPOUT VBP VDD}
        {XMBUFR2 pmos 8 1 1 VDD REPOUT VBP VDD}
        {XMBUFR3 pmos 8 1 1 VDD REPOUT VBP VDD}
    }
    {
        {XMBUFD_1 pmos 10 0.2 3 VSS HOLDOUT HOLD HOLDOUT}
        {XMBUFR_1 pmos 10 0.2 3 VSS REPOUT REPLICA REPOUT}
        {XMBUFD_2 pmos 10 0.2 3 VSS HOLDOUT HOLD HOLDOUT}
        {XMBUFR_2 pmos 10 0.2 3 VSS REPOUT REPLICA REPOUT}
        {XMBUFR_3 pmos 10 0.2 3 VSS REPOUT REPLICA REPOUT}
        {XMBUFD_3 pmos 10 0.2 3 VSS HOLDOUT HOLD HOLDOUT}
        {XMBUFR_4 pmos 10 0.2 3 VSS REPOUT REPLICA REPOUT}
        {XMBUFD_4 pmos 10 0.2 3 VSS HOLDOUT HOLD HOLDOUT}
    }
    {
        {XMBIASTOP pmos 2.5 1 1 BIASMID VDD BIASMID VDD}
        {XMBIASBOT pmos 2.5 1 1 BIAS BIASMID BIAS BIASMID}
        {XMHOLD1 pmos 8 1 1 HOLDUP1 VDD VBP VDD}
        {XMHOLD2 pmos 8 1 1 HOLDUP2 HOLDUP1 VBP VDD}
        {XMHOLD3 pmos 8 1 1 HOLDUP3 HOLDUP2 VBP VDD}
        {XMHOLD4 pmos 8 1 1 HOLDUP4 HOLDUP3 VBP VDD}
        {XMHOLD5 pmos 8 1 1 HOLD HOLDUP4 VBP VDD}
        {XMREPLICA pmos 8 1 1 REPLICA VDD VBP VDD}
    }
    {
        {XMSTEERH1 pmos 8 1 1 STEERH1 VDD VBP VDD}
        {XMSTEERH2 pmos 8 1 1 STEERH STEERH1 VBP VDD}
        {XMSTEERH pmos 8 0.4 2 STEERH REPLICA HOLD STEERH}
        {XMSTEERDEG pmos 6.3 1.5 1 DEGH DEGR VSS VDD}
        {XMSTEERR pmos 8 0.4 2 STEERR HOLD REPLICA STEERR}
        {XMSTEERR2 pmos 8 1 1 STEERR1 STEERR VBP VDD}
        {XMSTEERR1 pmos 8 1 1 VDD STEERR1 VBP VDD}
    }
    {
        {XRR rhigh 0.5 8 GATER BIAS}
        {XMDUML pmos 3 0.15 1 VDD VDD VDD VDD}
        {XMR_1 pmos 4.95 0.15 1 VSS REPLICA GATER REPLICA}
        {XRP rhigh 0.5 8 GATEP BIAS}
        {XMFP_1 pmos 3 0.15 1 VSS HOLD GATEP HOLD}
        {XMFN_1 pmos 3 0.15 1 VSS HOLD GATEN HOLD}
        {XMFN_2 pmos 3 0.15 1 HOLD VSS GATEN HOLD}
        {XMFP_2 pmos 3 0.15 1 HOLD VSS GATEP HOLD}
        {XRN rhigh 0.5 8 GATEN BIAS}
        {XMR_2 pmos 4.95 0.15 1 REPLICA VSS GATER REPLICA}
        {XMDUMR pmos 3 0.15 1 VDD VDD VDD VDD}
    }
    {
        {XCP cap_cmim 12 XP GATEP}
        {XCBIAS cap_cmim 10 BIAS VSS}
        {XCN cap_cmim 12 XN GATEN}
    }
    {
        {XRSTEERH rppd 1 42 STEERH DEGH across}
    }
    {
        {XRSTEERR rppd 1 42 STEERR DEGR across}
    }
}
# Follower and replica gates, kept apart from each other
set quiet {GATEP GATEN GATER}
set ports {VDD VSS TEST ATD ATR VBN VBP HOLDOUT REPOUT}

# Outline half width and half height of a device
proc outline {device} {
    lassign $device name kind
    switch $kind {
        nmos - pmos {
            lassign $device name kind width length fingers
            set diffusion [expr {($fingers * ($length + 0.38) + 0.3) / 2}]
            return [list [expr {$diffusion + 0.9}] [expr {$width / 2.0 + 1.1}]]
        }
        rhigh - rppd {
            lassign $device name kind width length upper lower turned
            if {$turned eq "across"} {
                return [list [expr {$length / 2.0 + 1.2}] [expr {$width / 2.0 + 1.0}]]
            }
            return [list [expr {$width / 2.0 + 1.0}] [expr {$length / 2.0 + 1.2}]]
        }
        cap_cmim {
            set size [lindex $device 2]
            return [list [expr {$size / 2.0 + 0.6}] [expr {$size / 2.0 + 4.0}]]
        }
    }
}

# Terminal stubs of a device: net, x, the y it starts from, and up or down
proc stubs {device x y} {
    lassign $device name kind
    set result {}
    switch $kind {
        nmos - pmos {
            lassign $device name kind width length fingers even odd gate body
            set pitch [expr {$length + 0.38}]
            set span [expr {$fingers * $pitch / 2.0}]
            set top [expr {$y + $width / 2.0 - 0.28}]
            if {$fingers == 1} {
                lappend result [list $even [expr {$x - $span}] [expr {$top - 0.25}] down]
                lappend result [list $odd [expr {$x + $span}] [expr {$top - 0.25}] down]
            } else {
                lappend result [list $even [expr {$x - $span}] [expr {$y - 0.3}] down]
                lappend result [list $odd [expr {$x + $span - 0.15}] [expr {$y + 0.3}] down]
            }
            lappend result [list $gate $x [gate_y $y $width $length] up]
            lappend result [list $body [expr {$x + $span + 0.7}] $y down]
        }
        rhigh - rppd {
            lassign $device name kind width length upper lower turned
            if {$turned eq "across"} {
                lappend result [list $upper [expr {$x - $length / 2.0 - 0.24}] $y down]
                lappend result [list $lower [expr {$x + $length / 2.0 + 0.24}] $y down]
            } else {
                lappend result [list $upper $x [expr {$y + $length / 2.0 + 0.24}] up]
                lappend result [list $lower $x [expr {$y - $length / 2.0 - 0.24}] down]
            }
        }
        cap_cmim {
            lassign $device name kind size top bottom
            set edge [expr {$y - $size / 2.0 - 0.6}]
            lappend result [list $bottom [expr {$x - 2.5}] [expr {$edge - 0.8}] down]
            if {$top ni {XP XN}} {
                lappend result [list $top [expr {$x + 2.5}] [expr {$edge - 3.0}] down]
            }
        }
    }
    return $result
}

# Gate contact point above the diffusion
# At 1 um length and more the PCell's Metal2 gate bar lies 0.15 um from the
# diffusion strips (M2.b), so those gates stay on Metal1 and take a Via1
# of their own.
proc gate_y {y width length} {
    if {$length >= 1.0} {
        return [expr {$y + $width / 2.0 + 0.21}]
    }
    return [expr {$y + $width / 2.0 + 0.22}]
}

# Draw a device and the terminals that its stubs start from
proc draw {device x y} {
    lassign $device name kind
    switch $kind {
        nmos - pmos {
            lassign $device name kind width length fingers
            # Gate contacts at both ends, because with one the guard ring
            # leaves the far end of the gate short of pSD (pSD.i, pSD.j).
            set viagate [expr {$length >= 1.0 ? 0 : 100}]
            place sg13_lv_$kind $name $x $y w $width l $length nf $fingers guard 1 \
                conn_gates 1 topc 1 botc 1 viagate $viagate
            set pitch [expr {$length + 0.38}]
            set span [expr {$fingers * $pitch / 2.0}]
            set top [expr {$y + $width / 2.0 - 0.28}]

            # Diffusions onto Metal3, pads for one finger, bands for more
            if {$fingers == 1} {
                foreach dx [list -$span $span] {
                    set px [expr {$x + $dx}]
                    rect metal3 [expr {$px - 0.145}] [expr {$top - 0.5}] [expr {$px + 0.145}] $top
                    cut via2 $px [expr {$top - 0.25}]
                }
            } else {
                set low [expr {$y - $width / 2.0 + 0.135}]
                set mid $y
                rect metal3 [expr {$x - $span - 0.1}] [expr {$mid + 0.125}] [expr {$x + $span + 0.1}] $top
                rect metal3 [expr {$x - $span - 0.1}] $low [expr {$x + $span + 0.1}] [expr {$mid - 0.125}]
                for {set k 0} {$k <= $fingers} {incr k} {
                    set px [expr {$x + ($k - $fingers / 2.0) * $pitch}]
                    if {$k % 2} {
                        rect via2 [expr {$px - 0.1}] [expr {$mid + 0.175}] [expr {$px + 0.1}] [expr {$top - 0.05}]
                    } else {
                        rect via2 [expr {$px - 0.1}] [expr {$low + 0.05}] [expr {$px + 0.1}] [expr {$mid - 0.175}]
                    }
                }
            }

            # Gate bar up to Metal3
            set edge [expr {$y + $width / 2.0}]
            set bar [gate_y $y $width $length]
            if {!$viagate} {
                rect metal1 [expr {$x - 0.25}] [expr {$edge + 0.08}] [expr {$x + 0.25}] [expr {$edge + 0.33}]
                cut via1 $x $bar
                rect metal2 [expr {$x - 0.25}] [expr {$edge + 0.06}] [expr {$x + 0.25}] [expr {$edge + 0.35}]
            }
            cut via2 $x $bar
            rect metal3 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$edge + 0.41}]

            finish_mos $device $x $y $span $viagate
        }
        rhigh - rppd {
            lassign $device name kind width length upper lower turned
            place $kind $name $x $y w $width l $length bar 0
            set across [expr {$width / 2.0 + 0.18}]
            set along [expr {$length / 2.0 + 0.61}]
            if {$turned eq "across"} {
                turn $name $x $y
                lassign [list $along $across] across along
            }
            set shape [list [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]]
            lappend ::markers 111 $shape
            if {$kind eq "rhigh"} {
                lappend ::markers 7 $shape
            }
            foreach stub [stubs $device $x $y] {
                stack [lindex $stub 1] [lindex $stub 2] 2 4
            }
        }
        cap_cmim {
            lassign $device name kind size top bottom
            place cap_cmim $name $x $y w $size l $size
            set edge [expr {$y - $size / 2.0 - 0.6}]

            # Bottom plate down to Metal4
            rect metal5 [expr {$x - 2.8}] [expr {$edge - 1.1}] [expr {$x - 2.2}] [expr {$edge + 0.5}]
            stack [expr {$x - 2.5}] [expr {$edge - 0.8}] 4 5

            # Top plate out on TopMetal1, down to Metal4 unless it is a port
            if {$top in {XP XN}} {
                rect metal6 [expr {$x - 1.0}] [expr {$y + $size / 2.0 - 1.5}] [expr {$x + 1.0}] [expr {$y + $size / 2.0 + 3.0}]
            } else {
                set tab [expr {$x + 2.5}]
                rect metal6 [expr {$tab - 1.0}] [expr {$edge - 3.2}] [expr {$tab + 1.0}] [expr {$y - $size / 2.0 + 1.5}]
                rect metal5 [expr {$tab - 0.6}] [expr {$edge - 3.4}] [expr {$tab + 0.6}] [expr {$edge - 1.2}]
                rect via5 [expr {$tab - 0.31}] [expr {$edge - 2.11}] [expr {$tab + 0.31}] [expr {$edge - 1.49}]
                stack $tab [expr {$edge - 3.0}] 4 5
            }
        }
    }
}

set markers {}
set gap 2.0
set pitch 0.8
set track_width 0.3

if {[catch {

    load cultrim_det -silent
    snap internal

    # Row widths and heights
    lassign [row_sizes $rows $gap] widest sizes
    set centre [expr {$widest / 2.0 + 1.0}]

    # Tracks of each channel, gates from the row below, the rest from the row above
    set count [llength $rows]
    for {set index 0} {$index <= $count} {incr index} {
        set upward($index) {}
        set downward($index) {}
        set up_x($index) {}
        set down_x($index) {}
    }
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$centre - [lindex $sizes $index 0] / 2.0}]
        foreach device [lindex $rows $index] {
            lassign [outline $device] half_width
            set x [expr {$x + $half_width}]
            foreach stub [stubs $device $x 0] {
                lassign $stub net sx y direction
                if {$direction eq "up"} {
                    set channel [expr {$index + 1}]
                    if {$net ni $upward($channel)} {lappend upward($channel) $net}
                    lappend up_x($channel) [list $net $sx]
                } else {
                    if {$net ni $downward($index)} {lappend downward($index) $net}
                    lappend down_x($index) [list $net $sx]
                }
            }
            set x [expr {$x + $half_width + $gap}]
        }
    }

    # Place the rows and their channels from the bottom up
    # A net with stubs from both sides takes one track between the gate
    # tracks and the others, so no stub has to pass a track that a stub from
    # the other side ends on. Quiet nets keep 2 um from their neighbours.
    set base 0.0
    set row_y {}
    for {set index 0} {$index <= $count} {incr index} {
        set shared {}
        set lower {}
        set upper {}
        foreach net [lsort $upward($index)] {
            if {$net in $downward($index)} {lappend shared $net} else {lappend lower $net}
        }
        foreach net [lsort $downward($index)] {
            if {$net ni $shared} {lappend upper $net}
        }

        # Order the shared tracks so that a rising stub ends below every
        # falling stub of another net at the same place
        set below {}
        foreach up $up_x($index) {
            lassign $up net ux
            if {$net ni $shared} continue
            foreach down $down_x($index) {
                lassign $down other dx
                if {$other ne $net && $other in $shared && abs($ux - $dx) < 0.45} {
                    lappend below [list $net $other]
                }
            }
        }
        set ordered {}
        while {[llength $ordered] < [llength $shared]} {
            set next ""
            foreach net $shared {
                if {$net in $ordered} continue
                set free 1
                foreach pair $below {
                    if {[lindex $pair 1] eq $net && [lindex $pair 0] ni $ordered} {set free 0}
                }
                if {$free} {set next $net; break}
            }
            if {$next eq ""} {error "no order of the shared tracks in channel $index"}
            lappend ordered $next
        }
        set shared $ordered
        set level [expr {$base + 0.6}]
        set previous ""
        foreach net [concat $lower $shared $upper] {
            if {$previous ne ""} {
                set step [expr {$net in $quiet || $previous in $quiet ? 2.0 : $pitch}]
                set level [expr {$level + $step}]
            }
            set track_y($index,$net) $level
            set previous $net
        }
        set base [expr {$level + 1.2}]
        if {$index < $count} {
            set half_height [lindex $sizes $index 1]
            lappend row_y [expr {$base + $half_height}]
            set base [expr {$base + 2 * $half_height}]
        }
    }

    # Draw each row centred on the centre line, and its stubs
    array set span {}
    array set vias {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$centre - [lindex $sizes $index 0] / 2.0}]
        set y [lindex $row_y $index]
        foreach device [lindex $rows $index] {
            lassign [outline $device] half_width
            set x [expr {$x + $half_width}]
            draw $device $x $y
            foreach stub [stubs $device $x $y] {
                lassign $stub net sx sy direction
                if {$direction eq "up"} {
                    set key [expr {$index + 1}],$net
                    set ty $track_y($key)
                    rect metal4 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$ty + 0.15}]
                    lappend rising($key) [list $sx $ty]
                } else {
                    set key $index,$net
                    set ty $track_y($key)
                    rect metal4 [expr {$sx - 0.1}] [expr {$ty - 0.15}] [expr {$sx + 0.1}] [expr {$sy + 0.15}]
                    lappend falling([lindex [split $key ,] 0]) [list $sx $ty $net]
                }
                land vias span $key $sx $ty
            }
            set x [expr {$x + $half_width + $gap}]
        }
    }

    # Check that no rising stub meets a falling one of another net
    foreach key [array names rising] {
        lassign [split $key ,] channel net
        if {![info exists falling($channel)]} continue
        foreach up $rising($key) {
            lassign $up ux uy
            foreach down $falling($channel) {
                lassign $down dx dy other
                if {$other ne $net && abs($ux - $dx) < 0.45 && $uy > $dy - 0.5} {
                    error "stubs of $net and $other meet at x $ux in channel $channel"
                }
            }
        }
    }

    # Trunks for nets on more than one track, and for the ports
    array set reach {}
    foreach key [array names span] {
        set net [lindex [split $key ,] 1]
        lappend reach($net) $key
    }
    set trunk_x -1.0
    foreach net [lsort [array names reach]] {
        if {[llength $reach($net)] < 2 && $net ni $ports} {
            continue
        }
        set trunk($net) $trunk_x
        set trunk_x [expr {$trunk_x - $pitch}]
    }

    # Tracks, each from its trunk to its last stub
    foreach key [array names span] {
        set net [lindex [split $key ,] 1]
        lassign $span($key) low high
        set ty $track_y($key)
        if {[info exists trunk($net)]} {
            set low $trunk($net)
            cut via3 $low $ty
            lappend trunk_y($net) $ty
        }
        rect metal3 [expr {$low - 0.3}] [expr {$ty - $track_width / 2}] [expr {$high + 0.3}] [expr {$ty + $track_width / 2}]
    }
    foreach net [array names trunk] {
        set ys [lsort -real $trunk_y($net)]
        rect metal4 [expr {$trunk($net) - 0.15}] [expr {[lindex $ys 0] - 0.45}] \
            [expr {$trunk($net) + 0.15}] [expr {[lindex $ys end] + 0.45}]
    }

    # Ports
    set index 1
    foreach net $ports {
        set ty [lindex [lsort -real $trunk_y($net)] 0]
        port_label $net metal4 [expr {$trunk($net) - 0.15}] [expr {$ty - 0.15}] \
            [expr {$trunk($net) + 0.15}] [expr {$ty + 0.15}] $index
        incr index
    }
    set caps [lsearch -index {0 1} $rows cap_cmim]
    set cap_y [lindex $row_y $caps]
    set x [expr {$centre - [lindex $sizes $caps 0] / 2.0}]
    foreach device [lindex $rows $caps] {
        lassign [outline $device] half_width
        set x [expr {$x + $half_width}]
        lassign $device name kind size top
        if {$top in {XP XN}} {
            port_label $top metal6 [expr {$x - 1.0}] [expr {$cap_y + $size / 2.0 + 1.5}] \
                [expr {$x + 1.0}] [expr {$cap_y + $size / 2.0 + 3.0}] $index
            incr index
        }
        set x [expr {$x + $half_width + $gap}]
    }

    # Place the resistor markers
    place_markers cultrim_det

    select top cell
    puts "cultrim_det: [box values]"
    gds write cultrim_det.gds
} message]} {
    puts stderr "cultrim_det: $message"
    exit 1
}
quit -noprompt
