# Cultrim settling after a code step

source [file join [file dirname [info script]] steady.tcl]
source [file join $steady::root meas settle.tcl]

set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set low 7
set high 8
# Each segment holds a settling of up to 1.2 us, a fifth past the row's
# limit so that a miss is measured, and the fitted span after it. A longer
# segment can be given on the command line for a slower design.
set segment [expr {[llength $argv] ? [lindex $argv 0] * 1e-9 : 1400e-9}]
set span 200e-9
set lead 80e-9
set window [expr {4 * $steady::period}]
puts "codestep at $env(SIGNOFF_CORNER): code $low to $high and back, $vdd V, $temp C"

# Find the steady amplitude of both codes for the presets, side by side
set script [file join $steady::root benches steady.tcl]
set runs {}
foreach code [list $low $high] {
    lappend runs $code [open |[list tclsh $script run $code $vdd $temp guess steady$code amplitude 2>@1] r]
}
set presets {}
foreach {code channel} $runs {
    set text [read $channel]
    foreach line [split [string trimright $text \n] \n] {
        if {![string match "result *" $line]} {
            puts $line
        }
    }
    if {[catch {close $channel} message]} {
        error "steady run at code $code failed: $message"
    }
    if {![regexp -line {^result amplitude (\S+)$} $text -> amplitude]} {
        error "code $code has no decided amplitude"
    }
    dict set presets $code $amplitude
}

# Step up from the low code and down from the high code, side by side
# The step down starts from the high code's own steady state, which is where
# a step up settles.
set stop [format %.6g [expr {$lead + $segment}]]
set dir $env(SIGNOFF_DIR)
set paths {}
foreach {name from to} [list up $low $high down $high $low] {
    set body [join [list \
        "save xp xn atd atr" \
        "tran 2p $stop $steady::skip 8p" \
        "wrdata [file join $dir codestep-$name.amp] v(xp)-v(xn)" \
        "wrdata [file join $dir codestep-$name.reading] 2*(v(atr)-v(atd))"] \n]
    lappend paths [steady::deck codestep-$name $from $vdd $temp $body full [dict get $presets $from] [list $lead $to]]
}
puts [format "stepping at %.0f ns, records to %.0f ns" [expr {$lead * 1e9}] [expr {$stop * 1e9}]]
steady::simulate_together $paths

# Measure each step
set missing 0
foreach name {up down} direction {1 -1} {
    set result [settle::record [steady::datafile $dir codestep-$name.reading] \
        [steady::datafile $dir codestep-$name.amp] [list $lead $direction] $stop $window $span]
    foreach problem [dict get $result problems] {
        puts "codestep: $problem"
    }
    set settle_$name [lindex [dict get $result settle] 0]
    set dip_$name [lindex [dict get $result dip] 0]
}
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
