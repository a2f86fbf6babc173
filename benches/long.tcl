# Cultrim 3000-cycle record against the 300-cycle asymptote

source [file join [file dirname [info script]] steady.tcl]

set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set code 8
puts "long record at $env(SIGNOFF_CORNER), code $code"

# Fit the usual 300-cycle record, then run ten times longer from the same preset
set short [steady::amplitude [steady::run $code $vdd $temp [steady::guess $code] amplitude] $code]
set steady::cycles 3000
set record [steady::transient $code $vdd $temp [steady::guess $code]]
if {[dict exists $record undecided]} {
    error "the 3000-cycle record is undecided: [dict get $record undecided]"
}
set long [dict get $record amplitude last]
puts [format "300-cycle asymptote %.1f mV, last 20 of 3000 cycles %.1f mV" [expr {$short * 1e3}] [expr {$long * 1e3}]]
puts [format "long_err_pct = %.2f" [expr {abs($short - $long) / $long * 100}]]
