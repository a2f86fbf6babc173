# Model parameter tests

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root meas model_fit.tcl]
set scratch [scratch_folder model-fit]
set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# In-phase current of a tanh transconductor, summed over 2000 time steps of
# one period rather than the fit's own integral
proc tanh_inphase {g0 ilim level} {
    global pi
    set sum 0.0
    set steps 2000
    for {set k 0} {$k < $steps} {incr k} {
        set phase [expr {2 * $pi * $k / $steps}]
        set current [expr {-$ilim * tanh($g0 * $level * sin($phase) / $ilim)}]
        set sum [expr {$sum + $current * sin($phase) / $steps}]
    }
    return $sum
}

# Steady fall of an exponential follower's hold, from the mean of its current over a period
proc follower_fall {amplitude nut} {
    global pi
    set sum 0.0
    set steps 4000
    for {set k 0} {$k < $steps} {incr k} {
        set sum [expr {$sum + exp($amplitude / 2 * cos(2 * $pi * $k / $steps) / $nut) / $steps}]
    }
    return [expr {$nut * log($sum)}]
}

# Known tanh transconductor: G0 1 mS, Ilim 80 uA, Cin 170 fF, 4.5 uS of gate resistors
set carrier 2.4e9
set window 16e-9
set load 4.5e-6
proc known_core {level} {
    global carrier window load pi
    set g0 1e-3
    set ilim 80e-6
    set yre [expr {-($g0 - $load)}]
    set yim [expr {2 * $pi * $carrier * 170e-15}]
    set mean [tanh_inphase $g0 $ilim $level]
    set inphase [expr {($mean + $load * $level / 2) * $window}]
    return [list $yre $yim $inphase $window $level $carrier $load]
}

test core-1 {known tanh curve gives back G0, Ilim and Cin at 400 mV} -body {
    set core [fit::core {*}[known_core 0.4]]
    list [near [dict get $core g0] 1e-3 1e-6] [near [dict get $core ilim] 80e-6 0.005] \
        [near [dict get $core cin] 170e-15 1e-6]
} -result {1 1 1}

test core-2 {known tanh curve gives the same Ilim at 200 and 600 mV} -body {
    list [near [dict get [fit::core {*}[known_core 0.2]] ilim] 80e-6 0.005] \
        [near [dict get [fit::core {*}[known_core 0.6]] ilim] 80e-6 0.005]
} -result {1 1}

test core-3 {half the in-phase current gives a much smaller Ilim} -body {
    lassign [known_core 0.4] yre yim inphase
    set half [fit::core $yre $yim [expr {$inphase / 2}] $window 0.4 $carrier $load]
    expr {[dict get $half ilim] < 0.6 * 80e-6}
} -result 1

test core-4 {a core with positive conductance fails} -body {
    lassign [known_core 0.4] yre yim inphase
    fit::core [expr {-$yre}] $yim $inphase $window 0.4 $carrier $load
} -returnCodes error -match glob -result {*no negative conductance*}

test core-5 {an in-phase current of the wrong sign fails} -body {
    lassign [known_core 0.4] yre yim inphase
    fit::core $yre $yim [expr {-$inphase}] $window 0.4 $carrier $load
} -returnCodes error -match glob -result {*no negative in-phase*}

test core-6 {an inductive core fails} -body {
    lassign [known_core 0.4] yre yim inphase
    fit::core $yre [expr {-$yim}] $inphase $window 0.4 $carrier $load
} -returnCodes error -match glob -result {*not capacitive*}

test core-7 {a garbled value fails} -body {
    lassign [known_core 0.4] yre yim inphase
    fit::core $yre $yim 1.2.3 $window 0.4 $carrier $load
} -returnCodes error -match glob -result {*not a number*}

test core-8 {a missing measure, left at its sentinel, fails} -body {
    lassign [known_core 0.4] yre yim inphase
    fit::core $yre $yim 1e30 $window 0.4 $carrier $load
} -returnCodes error -match glob -result {*not a number*}

test ilim-1 {a transconductance above G0 fails} -body {
    fit::ilim 1e-3 0.4 1.2e-3
} -returnCodes error -match glob -result {*not below G0*}

# Known detector: nut 50 mV, gain 1.2, offset 130 mV
set amplitudes {0.0 0.28 0.40 0.52}
set readings {}
foreach amplitude $amplitudes {
    lappend readings [expr {0.130 + 2 * 1.2 * [follower_fall $amplitude 0.050]}]
}

test detector-1 {known follower curve gives back nut, gain and offset} -body {
    set fitted [fit::detector $amplitudes $readings]
    list [near [dict get $fitted nut] 0.050 0.01] [near [dict get $fitted gdet] 1.2 0.01] \
        [near [dict get $fitted voff] 0.130 0.01]
} -result {1 1 1}

test detector-2 {points in the other order give the same fit} -body {
    set forward [fit::detector $amplitudes $readings]
    set backward [fit::detector [lreverse $amplitudes] [lreverse $readings]]
    near [dict get $backward nut] [dict get $forward nut] 1e-6
} -result 1

test detector-3 {doubled readings give twice the gain} -body {
    set doubled [lmap reading $readings {expr {2 * $reading}}]
    near [dict get [fit::detector $amplitudes $doubled] gdet] 2.4 0.01
} -result 1

test detector-4 {a reading that falls with the amplitude fails} -body {
    fit::detector $amplitudes [lreverse $readings]
} -returnCodes error -match glob -result {*does not rise*}

test detector-5 {a garbled reading fails} -body {
    fit::detector $amplitudes [lreplace $readings 2 2 0.4x]
} -returnCodes error -match glob -result {*is not an amplitude and a reading*}

test detector-6 {too few points fail} -body {
    fit::detector {0.28 0.40} {0.29 0.41}
} -returnCodes error -match glob -result {*three or more*}

test detector-7 {a curve that no follower fits fails} -body {
    fit::detector $amplitudes {0.10 0.30 0.31 0.60}
} -returnCodes error -match glob -result {*unfitted*}

finish $scratch
