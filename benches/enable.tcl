# Cultrim enable: supply current in power-down and the bias-ready time
#
# The whole circuit starts from its operating point with EN low and the
# resonator at rest, as a radio powers it up. EN rises after half a microsecond of
# power-down. The resonator is its static capacitance alone, so that the
# carrier does not start and the run can take long steps; the start-up from
# EN is a run of its own. The supply current is averaged over the second half of the
# power-down, from the transient, because an operating point that fails
# would silently become a transient one. The tail current is read through a
# 0 V source that the bench's copy of the top puts between the core and the
# DAC, and the bias is ready when it stays within 1% of its final level.

source [file join [file dirname [info script]] steady.tcl]
source [file join $steady::root meas settle.tcl]

namespace eval enable {
    variable rise 0.5e-6
    variable stop 6e-6
    variable off_from 0.25e-6
    # The final tail current is fitted over the last span, and the record is
    # averaged over four carrier periods, against any ripple at twice the
    # carrier once the resonator moves.
    variable span 0.5e-6
    variable window [expr {4 / 2.4e9}]
    # a code near the middle of the trimmed codes, with FAST low as a tester runs it
    variable code 8
}

proc enable::run {vdd temp} {
    variable rise
    variable stop
    variable off_from
    variable span
    variable window
    variable code
    set dir $::env(SIGNOFF_DIR)
    steady::variant cultrim_probed {{^(Xdac .*) TAIL (.* cultrim_dac)$} {\1 TAILDAC \2}} \
        {"Vtailprobe TAIL TAILDAC 0"}
    set steady::en [format "pwl(0 0 %.6g 0 %.6g %s)" $rise [expr {$rise + 100e-12}] $vdd]
    set body [join [list \
        "save vdd#branch v.xtop.vtailprobe#branch" \
        "tran 0.1n $stop 0 0.5n" \
        "wrdata [file join $dir tail] v.xtop.vtailprobe#branch" \
        "meas tran ioff avg i(vdd) from=$off_from to=$rise" \
        "meas tran ion avg i(vdd) from=[expr {$stop - $span}] to=$stop" \
        "echo \"ioff = \$&ioff\"" \
        "echo \"ion = \$&ion\""] \n]
    set text [steady::simulate [steady::deck enable $code $vdd $temp $body static]]
    set ioff [expr {-[steady::value $text ioff]}]
    set ion [expr {-[steady::value $text ion]}]

    lassign [envelope::load [steady::datafile $dir tail] 0 1] times values
    lassign [settle::slice $times $values $off_from $rise] off_times off_values
    set before [settle::mean $off_values "tail current in power-down"]
    set ready [settle::step $times $values $rise $stop $window $span $before 1]
    return [dict create ioff $ioff ion $ion tail [dict get $ready final] \
        ready [dict get $ready settle] before $before]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "enable.tcl"} {
    set vdd $env(SIGNOFF_VDD)
    set temp $env(SIGNOFF_TEMP)
    puts "enable at $env(SIGNOFF_CORNER): code $enable::code, $vdd V, $temp C, EN rises at 0.5 us, resonator's static capacitance only"
    set result [enable::run $vdd $temp]
    puts [format "tail current %.2f uA in power-down, %.1f uA once ready" \
        [expr {[dict get $result before] * 1e6}] [expr {[dict get $result tail] * 1e6}]]
    puts [format "supply_on_ma = %.4f" [expr {[dict get $result ion] * 1e3}]]
    puts [format "idd_off_ua = %.4f" [expr {[dict get $result ioff] * 1e6}]]
    puts [format "ready_ns = %.1f" [expr {[dict get $result ready] * 1e9}]]
}
