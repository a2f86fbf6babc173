# Start-up time tests

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root meas startup.tcl]
set scratch [scratch_folder startup]

set carrier 2.4e9
set step [expr {1.0 / $carrier / 40}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Write a carrier whose envelope grows as a logistic from a start to a final amplitude
proc record {name start final tau stop} {
    global scratch step carrier
    set path [file join $scratch $name]
    set handle [open $path w]
    set ratio [expr {$final / $start - 1}]
    set count [expr {int($stop / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set level [expr {$final / (1 + $ratio * exp(-$t / $tau))}]
        puts $handle [format " %.8e  %.8e " $t [expr {$level * sin(2 * acos(-1) * $carrier * $t)}]]
    }
    close $handle
    return $path
}

# The logistic reaches 90% at tau ln(9 (final / start - 1))
proc reach {start final tau} {
    expr {$tau * log(9 * ($final / $start - 1))}
}

proc measure {path} {
    startup::measure {*}[startup::cycles $path]
}

test known-1 {known logistic start gives its final amplitude and 90% time} -body {
    lassign [measure [record fast 1e-3 0.4 60e-9 1.5e-6]] final reach
    list [near $final 0.4 0.002] [near $reach [reach 1e-3 0.4 60e-9] 0.01]
} -result {1 1}

test known-2 {a start twice as slow takes twice as long} -body {
    lassign [measure [record fast 1e-3 0.4 60e-9 1.5e-6]] - fast
    lassign [measure [record slow 1e-3 0.4 120e-9 2.5e-6]] - slow
    near [expr {$slow / $fast}] 2.0 0.02
} -result 1

test known-3 {a larger final amplitude is measured as such} -body {
    lassign [measure [record large 1e-3 0.6 60e-9 1.5e-6]] final
    near $final 0.6 0.002
} -result 1

test fail-1 {a carrier that dies away fails} -body {
    measure [record dying 0.4 1e-3 60e-9 1.5e-6]
} -returnCodes error -match glob -result {*does not start*}

test fail-2 {a record that ends while the carrier still grows fails} -body {
    measure [record short 1e-3 0.4 60e-9 0.45e-6]
} -returnCodes error -match glob -result {*still moves*}

test fail-3 {a record that starts near its final amplitude fails} -body {
    measure [record high 0.03 0.4 60e-9 1.5e-6]
} -returnCodes error -match glob -result {*not at rest*}

test input-1 {missing file fails} -body {
    startup::cycles [file join $scratch absent]
} -returnCodes error -match glob -result {*no such file*}

test input-2 {garbled value fails} -body {
    set path [record garbled 1e-3 0.4 60e-9 1.5e-6]
    set handle [open $path a]
    puts $handle " 1.6e-06 0.1x"
    close $handle
    startup::cycles $path
} -returnCodes error -match glob -result {*is not a number*}

test input-3 {too short a record fails} -body {
    set path [record tiny 1e-3 0.4 60e-9 10e-9]
    measure $path
} -returnCodes error -match glob -result {*too few*}

finish $scratch
