#!/usr/bin/env tclsh
# Cultrim sustained carrier

source [file join [file dirname [info script]] .. meas envelope.tcl]
namespace eval sustain {}

# Read the divider's period ratio from the deck's log
proc sustain::ratio_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^divided over carrier period: (\S+)\s*$} $text -> ratio]} {
        error "no period ratio in $path"
    }
    return [envelope::number $ratio "period ratio"]
}

# Pass the ratio only over a carrier that the core sustains
# The preset carrier rings on for a decay time, so a dying resonator still
# divides cleanly, and only the fitted asymptote tells the two apart.
proc sustain::check {dir floor} {
    set ratio [ratio_of [file join $dir run.log]]
    set path [file join $dir carrier.txt]
    if {![file exists $path]} {
        set path $path.data
    }
    set fit [envelope::amplitude $path]
    set asymptote [dict get $fit asymptote]
    puts [format "carrier asymptote %.1f mV, last 20 cycles %.1f mV, tau %.3g s" \
        [expr {$asymptote * 1e3}] [expr {[dict get $fit last] * 1e3}] [dict get $fit tau]]
    if {$asymptote < $floor} {
        error [format "carrier not sustained: asymptote %.1f mV under %.0f mV" \
            [expr {$asymptote * 1e3}] [expr {$floor * 1e3}]]
    }
    return [dict create carrier_mv [expr {$asymptote * 1e3}] div_ratio $ratio]
}

# The floor is half the amplitude target, well under the amplitude row's
# lowest 280 mV, so any carrier that the row accepts also passes here.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sustain::check $env(SIGNOFF_DIR) 0.2} result]} {
        puts "sustain: no div_ratio, $result"
        exit 1
    }
    puts [format "carrier_mv = %.2f" [dict get $result carrier_mv]]
    puts [format "div_ratio = %.5f" [dict get $result div_ratio]]
}
