# Cultrim amplitude before trim

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches steady.tcl]

set code 8
set points {{1.2 27} {1.14 -20} {1.14 85} {1.26 -20} {1.26 85}}
puts "untrimmed at $env(SIGNOFF_CORNER): code $code at the trim point and the four supply and temperature points"

if {[catch {
    foreach point $points {
        lassign $point vdd temp
        set result [steady::run $code $vdd $temp [steady::guess $code] {amplitude}]
        set amplitude [steady::amplitude $result $code]
        set tag [format "%s_%s" [string map {. p} $vdd] [string map {- m} $temp]]
        puts [format "amp_%s_mv = %.2f" $tag [expr {$amplitude * 1e3}]]
        if {![dict exists $result frequency]} {
            error "no carrier frequency at $vdd V and $temp C"
        }
        puts [format "freq_%s_mhz = %.4f" $tag [expr {[dict get $result frequency] / 1e6}]]
    }
} message]} {
    puts stderr "untrimmed: $message"
    exit 1
}
