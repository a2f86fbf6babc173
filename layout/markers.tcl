# Resistor marker cell

# Write the resistor markers as a GDS cell of their own and place it at the
# origin. Magic writes no EXTBlock (111/0) for rppd or rhigh and no nSD (7/0)
# for rhigh, but it copies a cell read with 'gds readonly true' into its
# output unchanged.
proc gds_record {channel type {data ""}} {
    puts -nonewline $channel [binary format S [expr {[string length $data] + 4}]]
    puts -nonewline $channel [binary format H4 $type]$data
}

proc gds_text {value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return $value
}

proc write_markers {path cell} {
    set channel [open $path wb]
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    gds_record $channel 0002 [binary format S 600]
    gds_record $channel 0102 $stamp
    gds_record $channel 0206 [gds_text markers]
    gds_record $channel 0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]
    gds_record $channel 0502 $stamp
    gds_record $channel 0606 [gds_text $cell]
    foreach {layer shape} $::markers {
        lassign [lmap value $shape {expr {round($value * 1000)}}] x1 y1 x2 y2
        gds_record $channel 0800
        gds_record $channel 0D02 [binary format S $layer]
        gds_record $channel 0E02 [binary format S 0]
        gds_record $channel 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        gds_record $channel 1100
    }
    gds_record $channel 0700
    gds_record $channel 0400
    close $channel
}

proc place_markers {top} {
    write_markers ${top}_markers.gds ${top}_markers
    gds readonly true
    gds read ${top}_markers.gds
    load $top
    box values 0um 0um 0um 0um
    getcell ${top}_markers
}
