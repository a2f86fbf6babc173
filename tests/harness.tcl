# Tcl test harness

package require tcltest 2
namespace import tcltest::test
tcltest::configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# Make a scratch folder named for the test file
proc scratch_folder {name} {
    global env
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] $name-test-[pid]]
    file mkdir $folder
    return $folder
}

# Report, clean up and exit with the tests' verdict
proc finish {scratch} {
    set passed $tcltest::numTests(Passed)
    set failed $tcltest::numTests(Failed)
    tcltest::cleanupTests
    file delete -force $scratch
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# Take the lines of a bench deck from the first that matches one pattern to
# the first after it that matches another
proc deck_lines {deck first_pattern last_pattern} {
    global root
    set handle [open [file join $root benches $deck]]
    set lines [split [read $handle] \n]
    close $handle
    set first [lsearch -glob $lines $first_pattern]
    set last [lsearch -start [expr {max($first, 0)}] -glob $lines $last_pattern]
    if {$first < 0 || $last < $first} {
        error "benches/$deck has no lines from '$first_pattern' to '$last_pattern'"
    }
    return [lrange $lines $first $last]
}

# Tell whether a value lies within a tolerance of what is expected
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Write a netlist with bench lines as its control block, run it, and return
# one printed figure, failing with the given message when it is missing
proc run_figure {path netlist lines figure message} {
    set handle [open $path w]
    puts $handle $netlist
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle [join $lines \n]
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    catch {exec ngspice -b $path 2>@1} text
    if {![regexp -line "^$figure = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        error $message
    }
    return $value
}
