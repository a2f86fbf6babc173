# Cultrim amplitude steps over all codes

source [file join [file dirname [info script]] steady.tcl]

set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
puts "steps at $env(SIGNOFF_CORNER): all 16 codes, $vdd V, $temp C"

# Preset each code from the last one, scaled by the tail units
set amplitudes {}
set preset [steady::guess 0]
for {set code 0} {$code < 16} {incr code} {
    set ratio [steady::rneg_ratio $code $vdd $temp]
    puts [format "rneg_ratio_code%d = %.3f" $code $ratio]
    set result [steady::run $code $vdd $temp $preset amplitude]
    if {[dict exists $result amplitude]} {
        set amplitude [dict get $result amplitude]
    } elseif {$ratio < 1.0} {
        # Take a code as dead only when the small-signal Rneg cannot cover Rm alone
        puts "code $code does not start (Rneg ratio $ratio), amplitude taken as 0"
        set amplitude 0.0
    } else {
        error "code $code has no decided amplitude, yet its Rneg ratio is $ratio"
    }
    puts [format "amp_code%d_mv = %.2f" $code [expr {$amplitude * 1e3}]]
    lappend amplitudes $amplitude
    set units [expr {$steady::base_units + $code}]
    set preset [expr {$amplitude > 0.05 ? $amplitude * ($units + 1.0) / $units : [steady::guess [expr {$code + 1}]]}]
}

# Report the largest step between adjacent codes
set largest 0.0
foreach low [lrange $amplitudes 0 end-1] high [lrange $amplitudes 1 end] {
    set step [expr {abs($high - $low)}]
    if {$step > $largest} {
        set largest $step
    }
}
puts [format "step_max_mv = %.2f" [expr {$largest * 1e3}]]
