# Envelope fit tests

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root meas envelope.tcl]
set scratch [scratch_folder envelope]

set carrier 2.43e9
set run 125e-9
set relaxation 170e-9

# Write a waveform as wrdata does
proc wave {name duration step shape {jitter 0.0}} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    expr {srand(11)}
    set count [expr {int($duration / $step)}]
    set function [list t $shape]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        if {$i > 0 && $i < $count} {
            set t [expr {$t + $jitter * $step * (rand() - 0.5)}]
        }
        puts $handle [format " %.8e  %.8e " $t [apply $function $t]]
    }
    close $handle
    return $path
}

# Build a sine with an exponential envelope
proc settling {final initial {tau 170e-9} {offset 0.0}} {
    global carrier
    return "expr {$offset + ($final + ($initial - $final) * exp(-\$t / $tau)) * sin(2 * acos(-1) * $carrier * \$t)}"
}

proc amplitude_of {path args} {
    return [dict get [envelope::amplitude $path {*}$args] asymptote]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set step [expr {1.0 / $carrier / 32}]

# Amplitude mode
test amplitude-1 {preset 30% high settles to 0.4 within 0.5%} -body {
    set result [envelope::amplitude [wave high.txt $run $step [settling 0.4 0.52]]]
    list [near [dict get $result asymptote] 0.4 0.005] [near [dict get $result tau] 170e-9 0.05] \
        [dict get $result repeat] [dict get $result points]
} -result {1 1 1 303}

test amplitude-2 {preset 30% low and 30% high agree within 2%} -body {
    set low [amplitude_of [wave low.txt $run $step [settling 0.4 0.28]]]
    set high [amplitude_of [wave high.txt $run $step [settling 0.4 0.52]]]
    list [near $low $high 0.02] [near $low 0.4 0.005]
} -result {1 1}

test amplitude-3 {constant sine off the sample grid gives its amplitude} -body {
    set shape "expr {0.37 * sin(2 * acos(-1) * 2.405e9 * \$t + 0.3)}"
    set result [envelope::amplitude [wave flat.txt $run $step $shape 0.6]]
    list [near [dict get $result asymptote] 0.37 0.0005] [dict get $result repeat] \
        [near [dict get $result frequency] 2.405e9 0.001]
} -result {1 0 1}

test amplitude-4 {offset on the difference does not move the amplitude} -body {
    near [amplitude_of [wave offset.txt $run $step [settling 0.4 0.46 170e-9 0.03]]] 0.4 0.005
} -result 1

test amplitude-5 {repeat follows the last 20 cycles against 2%} -body {
    lmap {initial tau} {0.42 170e-9 0.412 170e-9 0.404 170e-9 0.52 40e-9} {
        dict get [envelope::amplitude [wave repeat.txt $run $step [settling 0.4 $initial $tau]]] repeat
    }
} -result {1 0 0 0}

test amplitude-6 {second pair is chosen by column} -body {
    set handle [open [wave low.txt $run $step [settling 0.4 0.28]]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set path [file join $scratch pairs.txt]
    set handle [open $path w]
    foreach line $lines {
        lassign $line t v
        puts $handle [format "%s %.8e %s %s" $t [expr {$v / 2}] $t $v]
    }
    close $handle
    list [near [amplitude_of $path 1] 0.4 0.005] [near [amplitude_of $path 0] 0.2 0.005]
} -result {1 1}

# Level mode
test level-1 {reading with carrier ripple rises to 0.4 within 0.5%} -body {
    set shape "expr {0.4 - 0.1 * exp(-\$t / $relaxation) + 0.02 * cos(2 * acos(-1) * $carrier * \$t)}"
    set result [envelope::level [wave level.txt $run $step $shape 0.4] [expr {2 / 2.4e9}]]
    list [near [dict get $result asymptote] 0.4 0.005] [near [dict get $result tau] 170e-9 0.1] \
        [near [dict get $result last] [expr {0.4 - 0.1 * exp(-116.7e-9 / $relaxation)}] 0.01]
} -result {1 1 1}

test follow-1 {slow reading with a given tau reaches its asymptote} -body {
    set shape "expr {0.7 - 0.02 * exp(-\$t / 400e-9) + 0.01 * cos(2 * acos(-1) * $carrier * \$t)}"
    set result [envelope::follow [wave follow.txt $run $step $shape 0.4] [expr {2 / 2.4e9}] 400e-9]
    list [near [dict get $result asymptote] 0.7 0.001] [near [dict get $result initial] 0.68 0.001]
} -result {1 1}

test follow-2 {a tau ten times too short misses the asymptote} -body {
    set shape "expr {0.7 - 0.02 * exp(-\$t / 400e-9)}"
    set result [envelope::follow [wave follow.txt $run $step $shape] [expr {2 / 2.4e9}] 40e-9]
    near [dict get $result asymptote] 0.7 0.001
} -result 0

test follow-3 {record that does not follow the tau fails} -body {
    set shape "expr {0.7 + 0.05 * sin(2 * acos(-1) * 30e6 * \$t)}"
    envelope::follow [wave follow.txt $run $step $shape] [expr {2 / 2.4e9}] 170e-9
} -returnCodes error -match glob -result {record does not follow*}

test follow-4 {tau must be a positive time} -body {
    envelope::follow [wave follow.txt $run $step "expr {0.4}"] 1e-9 -5
} -returnCodes error -match glob -result {tau*}

test standing-1 {standing amplitude is the mean of the last 20 cycles} -body {
    set shape "expr {(0.4 + 0.1 * \$t / $run) * sin(2 * acos(-1) * $carrier * \$t)}"
    near [envelope::standing [wave standing.txt $run $step $shape]] [expr {0.4 + 0.1 * (1 - 10.0 / 303.75)}] 0.002
} -result 1

test standing-2 {standing level is the mean of the last 20 windows} -body {
    set shape "expr {0.3 + 0.1 * \$t / $run + 0.02 * cos(2 * acos(-1) * $carrier * \$t)}"
    set window [expr {4 / $carrier}]
    set centre [expr {(int($run / $window) - 10) * $window}]
    near [envelope::standing [wave standing.txt $run $step $shape] $window] [expr {0.3 + 0.1 * $centre / $run}] 0.001
} -result 1

test standing-3 {a record shorter than 20 windows fails} -body {
    envelope::standing [wave standing.txt 5e-9 $step "expr {0.4}"] [expr {1 / $carrier}]
} -returnCodes error -match glob -result {*points, at least 20 needed}

test level-2 {window must be a positive time} -body {
    envelope::level [wave level.txt $run $step "expr {0.4}"] -1e-9
} -returnCodes error -match glob -result {window*}

# Inputs that must fail
proc spoiled {name line} {
    global run step
    set path [wave $name $run $step [settling 0.4 0.52]]
    set handle [open $path a]
    puts $handle $line
    close $handle
    return $path
}

test input-1 {missing file fails} -body {
    envelope::amplitude [file join $scratch absent.txt]
} -returnCodes error -match glob -result {couldn't open*}

test input-2 {garbled value fails} -body {
    envelope::amplitude [spoiled garbled.txt " 1.25100000e-07  4.0O000000e-01 "]
} -returnCodes error -match glob -result {*is not a number}

test input-3 {missing column fails} -body {
    envelope::amplitude [spoiled short-line.txt " 1.25100000e-07 "]
} -returnCodes error -match glob -result {*1 columns, expected 2}

test input-4 {NaN fails} -body {
    envelope::amplitude [spoiled nan.txt " 1.25100000e-07  nan "]
} -returnCodes error -match glob -result {*is not a number}

test input-5 {record of 24 cycles is too short} -body {
    envelope::amplitude [wave short.txt 10e-9 $step [settling 0.4 0.52]]
} -returnCodes error -match glob -result {*envelope points*}

test input-6 {absent pair fails} -body {
    envelope::amplitude [wave high.txt $run $step [settling 0.4 0.52]] 1
} -returnCodes error -match glob -result {*no pair 1*}

test input-7 {record without oscillation fails} -body {
    envelope::amplitude [wave quiet.txt $run $step "expr {0.05}"]
} -returnCodes error -match glob -result {*no oscillation}

# Fits that must fail
test fit-1 {exponentially growing envelope fails} -body {
    envelope::amplitude [wave growing.txt $run $step [settling 0.0 0.02 -40e-9]]
} -returnCodes error -match glob -result {envelope grows without settling*}

test fit-2 {linear decay pins tau and fails} -body {
    set shape "expr {(0.5 - 0.4 * \$t / 1e-6) * sin(2 * acos(-1) * $carrier * \$t)}"
    envelope::amplitude [wave ramp.txt $run $step $shape]
} -returnCodes error -match glob -result {*tau pinned*}

test fit-4 {slow drift of 0.5% stands at its last cycles} -body {
    set shape "expr {(0.45 + 0.00225 * \$t / $run) * sin(2 * acos(-1) * $carrier * \$t)}"
    set result [envelope::amplitude [wave drift.txt $run $step $shape]]
    list [dict get $result settled] [near [dict get $result asymptote] [dict get $result last] 1e-9] \
        [near [dict get $result asymptote] 0.452 0.001]
} -result {2 1 1}

test fit-5 {slow drift of 3% is not decided} -body {
    set shape "expr {(0.45 + 0.0135 * \$t / $run) * sin(2 * acos(-1) * $carrier * \$t)}"
    envelope::amplitude [wave drift.txt $run $step $shape]
} -returnCodes error -match glob -result {*}

test fit-3 {scatter larger than the change fails} -body {
    set shape "expr {(0.4 + 0.01 * exp(-\$t / $relaxation)) * (1 + 0.04 * sin(1e3 * floor($carrier * \$t))) * sin(2 * acos(-1) * $carrier * \$t)}"
    envelope::amplitude [wave scatter.txt $run $step $shape]
} -returnCodes error -match glob -result {residual too large*}

# Command line
# Sustained carrier of the top bench
source [file join $root benches sustain.tcl]

proc top_run {name shape {log "divided over carrier period: 2.00001"}} {
    global scratch run step
    set dir [file join $scratch top-$name]
    file mkdir $dir
    file rename -force [wave top-$name.txt $run $step $shape] [file join $dir carrier.txt]
    if {$log ne ""} {
        set handle [open [file join $dir run.log] w]
        puts $handle $log
        close $handle
    }
    return $dir
}

test sustain-1 {sustained carrier passes its ratio and amplitude} -body {
    set result [sustain::check [top_run held [settling 0.4 0.34]] 0.2]
    list [near [dict get $result carrier_mv] 400 0.005] [dict get $result div_ratio]
} -result {1 2.00001}

test sustain-2 {carrier dying under the floor fails} -body {
    sustain::check [top_run dying [settling 0.1 0.34 60e-9]] 0.2
} -returnCodes error -match glob -result {carrier not sustained: asymptote 10*}

test sustain-3 {asymptote half and twice the floor fall on either side} -body {
    list [catch {sustain::check [top_run low [settling 0.1 0.12]] 0.2}] \
        [catch {sustain::check [top_run high [settling 0.4 0.42]] 0.2}]
} -result {1 0}

test sustain-4 {missing or garbled ratio and missing carrier fail} -body {
    set missing [top_run nolog [settling 0.4 0.34] ""]
    set garbled [top_run garbled [settling 0.4 0.34] "divided over carrier period: 2.0x"]
    set nocarrier [file join $scratch top-nocarrier]
    file mkdir $nocarrier
    file copy [file join $garbled run.log] $nocarrier
    list [catch {sustain::check $missing 0.2}] [catch {sustain::check $garbled 0.2}] \
        [catch {sustain::check $nocarrier 0.2}]
} -result {1 1 1}

proc run {args} {
    global root
    set status [catch {exec tclsh [file join $root meas envelope.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

test command-1 {amplitude prints the asymptote and exits 0} -body {
    lassign [run amplitude [file join $scratch high.txt]] status output
    list $status [regexp -line {^asymptote = 0\.4} $output] [regexp -line {^repeat = 1$} $output]
} -result {0 1 1}

test command-2 {level prints the asymptote and exits 0} -body {
    lassign [run level [file join $scratch level.txt] -window 8.3e-10] status output
    list $status [regexp -line {^asymptote = 0\.(4|39)} $output]
} -result {0 1}

test command-3 {errors exit 1} -body {
    list [lindex [run amplitude [file join $scratch garbled.txt]] 0] \
        [lindex [run level [file join $scratch level.txt]] 0] \
        [lindex [run amplitude [file join $scratch absent.txt]] 0] \
        [lindex [run amplitude [file join $scratch high.txt] -column x] 0]
} -result {1 1 1 1}

# Report and clean up
finish $scratch
