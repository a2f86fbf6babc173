# Cultrim comparator load on the reading

source [file join [file dirname [info script]] steady.tcl]

namespace eval cmpload {
    # the trim point, at a code near the middle of the trimmed codes
    variable code 8
    variable vdd 1.2
    variable temp 27
}

# Detector error of one steady run, in percent of its amplitude
proc cmpload::error_pct {result what} {
    foreach key {amplitude atd atr} {
        if {![dict exists $result $key]} {
            error "the run $what left no decided $key"
        }
    }
    set reading [expr {2.0 * ([dict get $result atr] - [dict get $result atd])}]
    set amplitude [dict get $result amplitude]
    return [expr {($reading - $amplitude) / $amplitude * 100.0}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "cmpload.tcl"} {
    set code $cmpload::code
    set vdd $cmpload::vdd
    set temp $cmpload::temp
    puts "cmpload at $env(SIGNOFF_CORNER): code $code, $vdd V, $temp C, with and without the comparator on HOLDOUT and REPOUT"

    # Run the top as it is
    # Both runs start from one preset, because the fits of a run preset
    # elsewhere settle a few tenths of a percent apart.
    set preset [steady::guess $code]
    set plain [steady::run $code $vdd $temp $preset]
    set error_plain [cmpload::error_pct $plain "without the comparator"]

    # Run it again with the comparator on the buffered hold and replica
    steady::variant cultrim_loaded {} {"Xcmp VDD VSS HOLDOUT REPOUT VBN VBP CMPOUT cultrim_cmp"}
    set loaded [steady::run $code $vdd $temp $preset]
    set error_loaded [cmpload::error_pct $loaded "with the comparator"]

    puts [format "error_plain_pct = %.3f" $error_plain]
    puts [format "error_loaded_pct = %.3f" $error_loaded]
    puts [format "shift_pct = %.3f" [expr {abs($error_loaded - $error_plain)}]]
}
