# Cultrim transistor start-up record

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches steady.tcl]
source [file join $root meas startup.tcl]

namespace eval record {
    variable rest 1e-3
    variable stop 3e-6
}

# Trim on the model and return the code it prints
proc record::trim {} {
    global root
    set failed [catch {exec tclsh [file join $root benches model.tcl] trim 2>@1} text]
    set log [file join $::env(SIGNOFF_DIR) trim.log]
    set handle [open $log w]
    puts $handle $text
    close $handle
    if {$failed} {
        set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
        error "trim on the model failed, see [file tail $log]: [lindex $lines end]"
    }
    set codes [lsort -unique [regexp -all -inline -line {^code = \d+\s*$} $text]]
    if {![llength $codes]} {
        error "the trim on the model printed no code line, see [file tail $log]"
    }
    if {[llength $codes] > 1 || ![regexp {^code = (\d+)} [lindex $codes 0] -> code]} {
        error "the trim on the model printed differing code lines: [join $codes {, }]"
    }
    scan $code %d code
    if {$code > 15} {
        error "the trim on the model printed code $code, outside 0 to 15"
    }
    return $code
}

# Run the whole circuit from rest and return the carrier's file
proc record::run {code vdd temp} {
    variable rest
    variable stop
    set dir $::env(SIGNOFF_DIR)
    set body [join [list \
        "save xp xn" \
        "tran 2p $stop 0 8p" \
        "wrdata [file join $dir startup.carrier] v(xp)-v(xn)" \
        "let reached = time\[length(time) - 1\]" \
        "echo \"reached = \$&reached\""] \n]
    set text [steady::simulate [steady::deck startup $code $vdd $temp $body full $rest]]
    set reached [steady::value $text reached]
    if {$reached < $stop * (1 - 1e-6)} {
        error "the transistor run ended at $reached s, before $stop s"
    }
    return [steady::datafile $dir startup.carrier]
}

# Write the envelope as time and amplitude lines
proc record::write {path times amplitudes} {
    set handle [open $path w]
    puts $handle "# transistor envelope: time (s), amplitude of v(XP) - v(XN) (V)"
    foreach time $times amplitude $amplitudes {
        puts $handle [format "%.6e %.6e" $time $amplitude]
    }
    close $handle
}

if {[catch {
    set vdd $env(SIGNOFF_VDD)
    set temp $env(SIGNOFF_TEMP)
    puts "start-up record at $env(SIGNOFF_CORNER), $vdd V, $temp C"

    # Trim at 27 C and 1.2 V on the model
    set began [clock seconds]
    set code [record::trim]
    puts "trim on the model gave code $code in [expr {[clock seconds] - $began}] s"

    # Start the whole circuit from a 1 mV preset
    set began [clock seconds]
    puts [format "transistor run at code %d from %.1f mV for %.1f us" \
        $code [expr {$record::rest * 1e3}] [expr {$record::stop * 1e6}]]
    set carrier [record::run $code $vdd $temp]
    puts "transistor run took [expr {[clock seconds] - $began}] s"

    # Measure the envelope, then drop the raw carrier
    lassign [startup::cycles $carrier] times amplitudes
    lassign [startup::measure $times $amplitudes] final reach
    set path [file join $env(SIGNOFF_DIR) startup.transistor]
    record::write $path $times $amplitudes
    file delete $carrier
    puts "envelope of [llength $times] cycles written to [file tail $path]"

    puts [format "startup_us = %.4f" [expr {$reach * 1e6}]]
    puts [format "final_mv = %.2f" [expr {$final * 1e3}]]
    puts "code = $code"
} message]} {
    puts stderr "startup: $message"
    exit 1
}
