# Datasheet plot tests

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root doc plots.tcl]
set scratch [scratch_folder plots]
set cases [file join $root tests cases]

# Fail at once without gnuplot, because a drawing test must not be skipped
if {[auto_execok gnuplot] eq {}} {
    puts stderr "test_plots: gnuplot is not installed (make setup installs gnuplot-nox)"
    exit 1
}

proc case {name} {
    global cases
    return [plots::slurp [file join $cases $name]]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Logistic start-up from 1 mV to 400 mV with a 50 ns growth constant, one
# point a cycle, which reaches 90% at 50 ns times ln(3591), 409.3 ns.
proc envelope_text {{comment 1}} {
    set lines {}
    if {$comment} {
        lappend lines "# envelope: time (s), amplitude (V)"
    }
    for {set cycle 1} {$cycle <= 2400} {incr cycle} {
        set time [expr {$cycle / 2.4e9 * 3}]
        lappend lines [format "%.6e %.6e" $time [expr {0.4 / (1 + 399 * exp(-$time / 50e-9))}]]
    }
    return [join $lines \n]\n
}

# Steps log
test steps-values {amplitudes and Rneg ratios come out in mV and ratio, by code} -body {
    set table [plots::steps_log [case plots_steps_good.log] good tt]
    list [llength [dict get $table amp]] [lindex [dict get $table amp] 0] [lindex [dict get $table amp] 3] \
        [lindex [dict get $table amp] 15] [lindex [dict get $table rneg] 4] [lindex [dict get $table rneg] 15]
} -result {16 173.67 269.95 632.23 3.176 5.641}

test steps-corner {a log of another corner is refused} -body {
    plots::steps_log [case plots_steps_good.log] good ss_cold
} -returnCodes error -match glob -result {*corner tt, expected ss_cold}

test steps-garbled {a garbled amplitude is refused with its line} -body {
    plots::steps_log [case plots_steps_garbled.log] garbled tt
} -returnCodes error -match glob -result {garbled:*'455.1.6' is not a number}

test steps-missing {a missing code is refused} -body {
    plots::steps_log [case plots_steps_missing.log] missing tt
} -returnCodes error -result {missing: no amp_code12_mv line}

test steps-repeated {a code given twice is refused} -body {
    plots::steps_log "[case plots_steps_good.log]amp_code3_mv = 270.00\n" repeated tt
} -returnCodes error -match glob -result {*code 3 is given twice}

test steps-range {a code above 15 is refused} -body {
    plots::steps_log "[case plots_steps_good.log]rneg_ratio_code16 = 5.8\n" range tt
} -returnCodes error -match glob -result {*code 16 is outside 0 to 15}

test steps-nan {nan is not taken for a number} -body {
    plots::steps_log [string map {"amp_code2_mv = 238.37" "amp_code2_mv = nan"} [case plots_steps_good.log]] nan tt
} -returnCodes error -match glob -result {*'nan' is not a number}

test missing-file {a missing input is named} -body {
    plots::slurp [file join $scratch none command.log]
} -returnCodes error -match glob -result {missing input *none/command.log}

# Detector log
test det-values {amplitude comes first and both are in mV} -body {
    set table [plots::det_log [case plots_det.log] det]
    lmap row [list [lindex [dict get $table plain] 0] [lindex [dict get $table plain] 2] [lindex [dict get $table harmonic] 0]] {
        lmap value $row {format %.3f $value}
    }
} -result {{275.199 286.600} {511.573 530.328} {275.092 302.321}}

test det-sorted {each set comes out by amplitude, in whichever order the bench ran it} -body {
    set lines [lsearch -all -inline -glob [split [case plots_det.log] \n] "true amplitude*"]
    set staircase [join [list [lindex $lines 1] [lindex $lines 0] [lindex $lines 2] \
        [lindex $lines 3] [lindex $lines 5] [lindex $lines 4]] \n]
    set table [plots::det_log $staircase det]
    list [lmap row [dict get $table plain] {format %.1f [lindex $row 0]}] \
        [lmap row [dict get $table harmonic] {format %.1f [lindex $row 0]}]
} -result {{275.2 393.4 511.6} {275.1 393.3 511.5}}

test det-count {a log with five settings is refused} -body {
    set lines [split [case plots_det.log] \n]
    set index [lsearch -glob $lines "true amplitude 0.51147 *"]
    plots::det_log [join [lreplace $lines $index $index] \n] det
} -returnCodes error -result {det: 5 'true amplitude' lines, expected 6}

test det-garbled {a garbled reading is refused} -body {
    plots::det_log [string map {"reading 0.404817 V" "reading 0.40x4817 V"} [case plots_det.log]] det
} -returnCodes error -match glob -result {det:*'0.40x4817' is not a number}

test det-failed {a failed measurement voids the log} -body {
    plots::det_log "[case plots_det.log]measurement failed at 0.4 V, harmonic 0.016 V\n" det
} -returnCodes error -match glob -result {*measurement failed at 0.4 V*}

test det-order {settings without the harmonic must come first} -body {
    set lines [lsearch -all -inline -glob [split [case plots_det.log] \n] "true amplitude*"]
    plots::det_log [join [concat [lrange $lines 3 5] [lrange $lines 0 2]] \n] det
} -returnCodes error -match glob -result {*not deepened more than the first three}

# Envelope
test envelope-values {times and amplitudes are read as written} -body {
    lassign [plots::envelope_file [envelope_text] envelope] times amplitudes
    list [llength $times] [format %.4e [lindex $times 0]] [format %.4g [lindex $amplitudes end]]
} -result {2400 1.2500e-09 0.4}

test envelope-comment {the comment line must come first} -body {
    plots::envelope_file [envelope_text 0] envelope
} -returnCodes error -match glob -result {envelope:1: expected a '#' comment line first}

test envelope-garbled {a garbled amplitude is refused} -body {
    plots::envelope_file "# envelope\n1e-9 0.001\n2e-9 0.0O2\n" envelope
} -returnCodes error -result {envelope:3: '0.0O2' is not a number}

test envelope-fields {a line with a third field is refused} -body {
    plots::envelope_file "# envelope\n1e-9 0.001\n2e-9 0.002 0.003\n" envelope
} -returnCodes error -result {envelope:3: 3 fields, expected time and amplitude}

test envelope-time {time must increase} -body {
    plots::envelope_file "# envelope\n1e-9 0.001\n1e-9 0.002\n" envelope
} -returnCodes error -match glob -result {envelope:3: time * does not increase}

test envelope-reach {final amplitude in mV and time to 90% in us} -body {
    lassign [plots::reach [plots::envelope_file [envelope_text] envelope] envelope] final time
    list [format %.1f $final] [expr {abs($time - 0.4093) < 0.002}]
} -result {400.0 1}

# Gnuplot input
test block-columns {each corner has its own column, in the order of the legend} -body {
    set table [dict create tt {amp {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}} \
        ss_cold {amp {101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116}} \
        ff_hot {amp {201 202 203 204 205 206 207 208 209 210 211 212 213 214 215 216}}]
    set script [plots::amplitude_script $table source]
    list [regexp -line {^3 4 104 204$} $script] \
        [regexp {using 1:2 [^,]*title 'tt'.*using 1:3 [^,]*title 'ss_cold'.*using 1:4 [^,]*title 'ff_hot'} $script]
} -result {1 1}

test block-detector {the detector block has the amplitude in x} -body {
    set table [plots::det_log [case plots_det.log] det]
    set script [plots::detector_script [dict create tt $table ss_cold $table ff_hot $table] source]
    regexp -line {^275.199 286.6$} $script
} -result 1

test block-startup {envelopes go in us and mV, with each 90% point} -body {
    set curve [list {{1e-6 2e-6} {0.1 0.2}} 200 1.5]
    set script [plots::startup_script [dict create tt $curve ss_cold $curve ff_hot $curve] $curve source]
    list [regexp -line {^1 100\n2 200$} $script] [regexp -line {^1.5 180$} $script] \
        [regexp {\$transistor using 1:2} $script]
} -result {1 1 1}

test draw-failure {a gnuplot error fails and leaves no plot} -body {
    set work [file join $scratch failure]
    list [catch {plots::draw broken "set output 'broken.png'\nplot no_such_function(x)" $work} message] \
        [string match "gnuplot failed*" $message] [file exists [file join $work broken.png]]
} -result {1 1 0}

# Whole script on the case inputs
proc arrange {run {skip {}}} {
    global cases
    foreach corner {tt ss_cold ff_hot} scale {1.0 0.8 1.4} {
        if {"steps $corner" ne $skip} {
            set text [string map [list "steps at tt:" "steps at $corner:"] [case plots_steps_good.log]]
            if {$corner ne "tt"} {
                regsub -all -line {^(amp_code\d+_mv) = (\S+)$} $text "\\1 = \[expr {\\2 * $scale}\]" text
                set text [subst -nobackslashes -novariables $text]
            }
            write [file join $run spec steps $corner command.log] $text
        }
        write [file join $run spec det $corner run.log] [case plots_det.log]
        write [file join $run spec model $corner startup.model] [envelope_text]
    }
}

test main-plots {four plots are drawn from complete inputs, with the transistor record} -body {
    set run [file join $scratch run]
    arrange $run
    write [file join $scratch record spec startup tt startup.transistor] [envelope_text]
    set plots::work [file join $scratch work]
    set plots::target [file join $scratch doc]
    plots::main $run [file join $scratch record]
    set sizes {}
    foreach name {plot_amplitude plot_rneg plot_detector plot_startup} {
        set path [file join $plots::target $name.png]
        lappend sizes [expr {[file exists $path] && [file size $path] > 1000 && [file size $path] < 100000}]
    }
    set handle [open [file join $plots::work plot_amplitude.gp]]
    set script [read $handle]
    close $handle
    set handle [open [file join $plots::work plot_startup.gp]]
    set startup [read $handle]
    close $handle
    list $sizes [regexp -line {^3 269.95 215.96 377.93$} $script] [regexp {\$transistor using} $startup]
} -result {{1 1 1 1} 1 1}

test main-corner {a missing corner fails before any plot is drawn} -body {
    set run [file join $scratch partial]
    arrange $run {steps ff_hot}
    set plots::work [file join $scratch partial_work]
    set plots::target [file join $scratch partial_doc]
    list [catch {plots::main $run} message] [string match "missing input *steps/ff_hot/command.log" $message] \
        [llength [glob -nocomplain -directory $plots::target *.png]] \
        [llength [glob -nocomplain -directory $plots::work *.png]]
} -result {1 1 0 0}

test main-garbled {a garbled corner fails before any plot is drawn} -body {
    set run [file join $scratch garbled]
    arrange $run
    file copy -force [file join $cases plots_steps_garbled.log] [file join $run spec steps tt command.log]
    set plots::target [file join $scratch garbled_doc]
    list [catch {plots::main $run} message] [string match "*'455.1.6' is not a number" $message] \
        [llength [glob -nocomplain -directory $plots::target *.png]]
} -result {1 1 0}

finish $scratch
