# Cultrim settling after a code step

source [file join [file dirname [info script]] steady.tcl]
source [file join $steady::root meas settle.tcl]

set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set low 7
set high 8
# Each segment holds a settling of up to 1 us, the row's limit, and the
# fitted span after it. A longer segment can be given on the command line
# for a slow design.
set segment [expr {[llength $argv] ? [lindex $argv 0] * 1e-9 : 1200e-9}]
set span 200e-9
set lead 80e-9
set window [expr {4 * $steady::period}]
puts "codestep at $env(SIGNOFF_CORNER): code $low to $high and back, $vdd V, $temp C"

# Find the steady amplitude of the first code for the preset
set preset [steady::amplitude [steady::run $low $vdd $temp [steady::guess $low] amplitude] $low]

# Step up and back down in one transient
set up $lead
set down [expr {$up + $segment}]
set stop [format %.6g [expr {$down + $segment}]]
set dir $env(SIGNOFF_DIR)
set body [join [list \
    "save xp xn atd atr" \
    "tran 2p $stop $steady::skip 8p" \
    "wrdata [file join $dir codestep.amp] v(xp)-v(xn)" \
    "wrdata [file join $dir codestep.reading] 2*(v(atr)-v(atd))"] \n]
puts [format "stepping at %.0f and %.0f ns, record to %.0f ns" [expr {$up * 1e9}] [expr {$down * 1e9}] [expr {$stop * 1e9}]]
steady::simulate [steady::deck codestep $low $vdd $temp $body full $preset [list $up $high $down $low]]

# Measure each step
set result [settle::record [steady::datafile $dir codestep.reading] [steady::datafile $dir codestep.amp] \
    [list $up 1 $down -1] $stop $window $span]
foreach problem [dict get $result problems] {
    puts "codestep: $problem"
}
lassign [dict get $result settle] settle_up settle_down
lassign [dict get $result dip] dip_up dip_down
set missing 0
foreach name {settle_up settle_down} {
    if {[set $name] eq {}} {
        incr missing
    } else {
        puts [format "%s_ns = %.1f" $name [expr {[set $name] * 1e9}]]
    }
}
if {$settle_up ne {} && $settle_down ne {}} {
    puts [format "settle_ns = %.1f" [expr {max($settle_up, $settle_down) * 1e9}]]
}
if {$dip_up ne {} && $dip_down ne {}} {
    puts [format "dip_pct = %.2f" [expr {max($dip_up, $dip_down)}]]
} else {
    incr missing
}
if {$missing} {
    puts "codestep: some figures are left out"
    exit 1
}
