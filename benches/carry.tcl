# Cultrim amplitude step across the major carry

source [file join [file dirname [info script]] steady.tcl]

set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
puts "carry at $env(SIGNOFF_CORNER), seed $env(SIGNOFF_SEED): codes 7 and 8"

# Preset code 8 from code 7, scaled by the tail units
set seven [steady::amplitude [steady::run 7 $vdd $temp [steady::guess 7] amplitude] 7]
set eight [steady::amplitude [steady::run 8 $vdd $temp [expr {$seven * [steady::guess 8] / [steady::guess 7]}] amplitude] 8]
set step [expr {$eight - $seven}]
if {$step < 0} {
    puts "code 8 is below code 7"
}
puts [format "step_mv = %.2f" [expr {abs($step) * 1e3}]]
