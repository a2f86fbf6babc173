# Code-step settling tests

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root meas settle.tcl]
set scratch [scratch_folder settle]

set carrier 2.4e9
set step [expr {1.0 / $carrier / 16}]
set window [expr {4 / $carrier}]
set up 60e-9
set down 560e-9
set stop 1060e-9
set span 150e-9
set low 0.37
set high 0.40

# Envelope of a record stepping up at $up and down at $down, each step
# relaxing with its own time constant, with an optional dip after each step
proc envelope_at {t tau_up tau_down {dip 0.0}} {
    global up down low high
    if {$t < $up} {
        return $low
    }
    set s [expr {min($t, $down) - $up}]
    set start [expr {$high + ($low - $high) * exp(-$s / $tau_up) - $dip * (exp(-$s / 40e-9) - exp(-$s / 10e-9))}]
    if {$t < $down} {
        return $start
    }
    set s [expr {$t - $down}]
    return [expr {$low + ($start - $low) * exp(-$s / $tau_down) - $dip * (exp(-$s / 40e-9) - exp(-$s / 10e-9))}]
}

# Write the carrier and the reading of one record as wrdata does
proc record {name tau_up tau_down {dip 0.0} {until {}}} {
    global scratch step carrier stop
    if {$until eq {}} {
        set until $stop
    }
    set paths {}
    foreach kind {carrier reading} {
        set path [file join $scratch $name.$kind]
        set handle [open $path w]
        set count [expr {int($until / $step)}]
        for {set i 0} {$i <= $count} {incr i} {
            set t [expr {$i * $step}]
            set level [envelope_at $t $tau_up $tau_down $dip]
            if {$kind eq "carrier"} {
                set value [expr {$level * sin(2 * acos(-1) * $carrier * $t)}]
            } else {
                set value [expr {$level + 0.02 * cos(2 * acos(-1) * $carrier * $t)}]
            }
            puts $handle [format " %.8e  %.8e " $t $value]
        }
        close $handle
        lappend paths $path
    }
    return $paths
}

proc measure {paths {steps {}}} {
    global up down stop window span
    if {$steps eq {}} {
        set steps [list $up 1 $down -1]
    }
    lassign $paths carrier_path reading_path
    return [settle::record $reading_path $carrier_path $steps $stop $window $span]
}

# Settling time of an exponential from one level to within 1% of the next
proc expected {from to tau} {
    expr {$tau * log(abs($from - $to) / (0.01 * $to))}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Settling times
test settle-1 {slower down step is found and is the larger} -body {
    set result [measure [record slow-down 50e-9 100e-9]]
    lassign [dict get $result settle] rise fall
    list [near $rise [expected $low $high 50e-9] 0.03] [near $fall [expected $high $low 100e-9] 0.03] \
        [expr {max($rise, $fall) == $fall}] [dict get $result problems]
} -result {1 1 1 {}}

test settle-2 {slower up step is found and is the larger} -body {
    set result [measure [record slow-up 100e-9 50e-9]]
    lassign [dict get $result settle] rise fall
    list [near $rise [expected $low $high 100e-9] 0.03] [near $fall [expected $high $low 50e-9] 0.03] \
        [expr {max($rise, $fall) == $rise}]
} -result {1 1 1}

test settle-3 {a step twice as slow gives twice the time} -body {
    set fast [lindex [dict get [measure [record fast 40e-9 40e-9]] settle] 0]
    set slow [lindex [dict get [measure [record slow 80e-9 80e-9]] settle] 0]
    list [near $fast [expected $low $high 40e-9] 0.03] [near $slow [expected $low $high 80e-9] 0.03]
} -result {1 1}

test settle-4 {a step in the wrong direction has no settling time} -body {
    set result [measure [record wrong 50e-9 50e-9] [list $up -1 $down 1]]
    list [dict get $result settle] [string match "*not down*" [lindex [dict get $result problems] 0]]
} -result {{{} {}} 1}

test settle-5 {a record that has not settled before its fitted span has no settling time} -body {
    set result [measure [record unsettled 50e-9 200e-9]]
    list [llength [lindex [dict get $result settle] 0]] [lindex [dict get $result settle] 1] \
        [string match "*outside 1%*" [lindex [dict get $result problems] 0]]
} -result {1 {} 1}

# Carrier dip
test dip-1 {no dip without an undershoot} -body {
    lmap dip [dict get [measure [record plain 50e-9 100e-9]] dip] {expr {$dip < 0.01}}
} -result {1 1}

test dip-2 {dip below the lower level is given in percent} -body {
    set depth 0.15
    set lowest $high
    for {set t $up} {$t < $down} {set t [expr {$t + 0.05e-9}]} {
        set lowest [expr {min($lowest, [envelope_at $t 50e-9 100e-9 $depth])}]
    }
    set dips [dict get [measure [record dipped 50e-9 100e-9 $depth]] dip]
    list [near [lindex $dips 0] [expr {($low - $lowest) / $low * 100}] 0.02] [expr {[lindex $dips 1] > 0}]
} -result {1 1}

# Breakpoints
proc repeat_at {path time} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open $path w]
    foreach line $lines {
        puts $handle $line
        lassign $line t value
        if {abs($t - $time) < 1e-15} {
            puts $handle [format " %.8e  %.8e " $t [expr {$value + 1e-9}]]
        }
    }
    close $handle
}

test repeat-1 {a time repeated at a breakpoint is taken once} -body {
    set paths [record repeated 50e-9 100e-9]
    foreach path $paths {
        repeat_at $path [expr {int($down / $step) * $step}]
    }
    set result [measure $paths]
    lassign [dict get $result settle] rise fall
    list [near $rise [expected $low $high 50e-9] 0.03] [near $fall [expected $high $low 100e-9] 0.03]
} -result {1 1}

test repeat-2 {a time that goes back fails} -body {
    lassign [record backwards 50e-9 50e-9] carrier_path reading_path
    set handle [open $reading_path a]
    puts $handle " 1.00000000e-06  3.70000000e-01 "
    close $handle
    measure [list $carrier_path $reading_path]
} -returnCodes error -match glob -result {*does not increase}

# Inputs that must fail
test input-1 {missing file fails} -body {
    measure [list [file join $scratch absent.carrier] [file join $scratch absent.reading]]
} -returnCodes error -match glob -result {couldn't open*}

test input-2 {truncated record fails} -body {
    measure [record truncated 50e-9 50e-9 0.0 900e-9]
} -returnCodes error -match glob -result {*record ends at*}

test input-3 {garbled value fails} -body {
    lassign [record garbled 50e-9 50e-9] carrier_path reading_path
    set handle [open $reading_path a]
    puts $handle " 1.06100000e-06  3.7O000000e-01 "
    close $handle
    measure [list $carrier_path $reading_path]
} -returnCodes error -match glob -result {*is not a number}

test input-4 {empty file fails} -body {
    lassign [record empty 50e-9 50e-9] carrier_path reading_path
    close [open $carrier_path w]
    measure [list $carrier_path $reading_path]
} -returnCodes error -match glob -result {*too few*}

# Report and clean up
finish $scratch
