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
