# Cultrim model parameters

namespace eval fit {
    variable pi 3.14159265358979
    # points per carrier period of the describing-function integral
    variable points 512
    # largest detector residual that the exponential follower may leave
    variable detector_residual 0.010
}

# Fundamental transconductance of Ilim tanh(G0 v / Ilim) over G0, at x = G0 A / Ilim
proc fit::tanh_ratio {x} {
    variable pi
    variable points
    if {$x < 1e-6} {
        return 1.0
    }
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set cosine [expr {cos(2 * $pi * ($k + 0.5) / $points)}]
        set sum [expr {$sum + tanh($x * $cosine) * $cosine}]
    }
    return [expr {2.0 * $sum / $points / $x}]
}

# Ilim that gives a tanh transconductor of small-signal g0 the transconductance gm at an amplitude
proc fit::ilim {g0 amplitude gm} {
    foreach {name value} [list G0 $g0 amplitude $amplitude transconductance $gm] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name '$value' is not a positive number"
        }
    }
    set ratio [expr {$gm / $g0}]
    if {$ratio >= 1.0} {
        error "transconductance $gm S at $amplitude V is not below G0 $g0 S"
    }

    # Bisect x, since the ratio falls monotonically with it
    set low 0.0
    set high 1.0
    while {[tanh_ratio $high] > $ratio} {
        set high [expr {$high * 2}]
        if {$high > 1e6} {
            error "no tanh limit fits $gm S at $amplitude V"
        }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[tanh_ratio $middle] > $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$g0 * $amplitude / (($low + $high) / 2)}]
}

# G0, Ilim and Cin from the AC admittance and the in-phase current at one drive
# yre and yim are the admittance into the core per volt across XP and XN,
# inphase the integral of the current into the core times sin over a window,
# and load the conductance of the model's own gate resistors, which the
# transconductor makes up for.
proc fit::core {yre yim inphase window level carrier load} {
    variable pi
    foreach {name value} [list "admittance real part" $yre "admittance imaginary part" $yim \
            "in-phase integral" $inphase window $window drive $level carrier $carrier load $load] {
        if {![string is double -strict $value] || abs($value) > 1e20} {
            error "$name '$value' is not a number"
        }
    }
    if {$window <= 0 || $level <= 0 || $carrier <= 0 || $load < 0} {
        error "window, drive and carrier must be positive"
    }
    if {$yre >= 0} {
        error "the core has no negative conductance ($yre S)"
    }
    if {$yim <= 0} {
        error "the core is not capacitive ($yim S)"
    }
    set gm [expr {2 * $inphase / $window / $level}]
    if {$gm >= 0} {
        error "the core gives no negative in-phase current at $level V"
    }
    set g0 [expr {-$yre + $load}]
    set ilim [ilim $g0 $level [expr {-$gm + $load}]]
    return [dict create g0 $g0 ilim $ilim cin [expr {$yim / (2 * $pi * $carrier)}]]
}

# Natural log of the modified Bessel function I0
proc fit::log_i0 {x} {
    variable pi
    set x [expr {abs($x)}]
    if {$x < 30} {
        set term 1.0
        set sum 1.0
        for {set k 1} {$k < 200} {incr k} {
            set term [expr {$term * $x * $x / (4.0 * $k * $k)}]
            set sum [expr {$sum + $term}]
            if {$term < 1e-17 * $sum} {
                break
            }
        }
        return [expr {log($sum)}]
    }
    return [expr {$x - 0.5 * log(2 * $pi * $x) + log(1 + 1 / (8.0 * $x) + 9 / (128.0 * $x * $x))}]
}

# Steady fall of an exponential follower's hold at a differential amplitude
proc fit::hold_fall {amplitude nut} {
    return [expr {$nut * [log_i0 [expr {$amplitude / (2.0 * $nut)}]]}]
}

# Offset and gain of reading = voff + 2 gdet hold_fall, by least squares at one nut
proc fit::detector_line {amplitudes readings nut} {
    set n [llength $amplitudes]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach amplitude $amplitudes reading $readings {
        set x [expr {2 * [hold_fall $amplitude $nut]}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $reading}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $reading}]
    }
    set gain [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $gain * $sx) / $n}]
    set worst 0.0
    set squares 0.0
    foreach amplitude $amplitudes reading $readings {
        set error [expr {$offset + 2 * $gain * [hold_fall $amplitude $nut] - $reading}]
        set squares [expr {$squares + $error * $error}]
        set worst [expr {max($worst, abs($error))}]
    }
    return [list $offset $gain $squares $worst]
}

# Fit nut, gdet and voff of the exponential follower to readings at known amplitudes
proc fit::detector {amplitudes readings} {
    variable detector_residual
    if {[llength $amplitudes] != [llength $readings] || [llength $amplitudes] < 3} {
        error "detector fit needs three or more amplitude and reading pairs"
    }
    foreach amplitude $amplitudes reading $readings {
        if {![string is double -strict $amplitude] || ![string is double -strict $reading] || $amplitude < 0} {
            error "detector point '$amplitude $reading' is not an amplitude and a reading"
        }
    }
    set order [lsort -real -indices $amplitudes]
    set previous {}
    foreach index $order {
        set reading [lindex $readings $index]
        if {$previous ne {} && $reading <= $previous} {
            error "detector reading $reading V does not rise with the amplitude"
        }
        set previous $reading
    }

    # Golden-section search of log nut from 2 mV to 200 mV
    set golden [expr {(sqrt(5) - 1) / 2}]
    set low [expr {log(2e-3)}]
    set high [expr {log(0.2)}]
    set a [expr {$high - $golden * ($high - $low)}]
    set b [expr {$low + $golden * ($high - $low)}]
    set fa [lindex [detector_line $amplitudes $readings [expr {exp($a)}]] 2]
    set fb [lindex [detector_line $amplitudes $readings [expr {exp($b)}]] 2]
    for {set step 0} {$step < 60} {incr step} {
        if {$fa < $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $golden * ($high - $low)}]
            set fa [lindex [detector_line $amplitudes $readings [expr {exp($a)}]] 2]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $golden * ($high - $low)}]
            set fb [lindex [detector_line $amplitudes $readings [expr {exp($b)}]] 2]
        }
    }
    set nut [expr {exp(($low + $high) / 2)}]
    lassign [detector_line $amplitudes $readings $nut] offset gain squares worst
    if {$gain <= 0} {
        error "detector gain $gain is not positive"
    }
    if {$worst > $detector_residual} {
        error [format "the exponential follower leaves %.1f mV of detector reading unfitted" [expr {$worst * 1e3}]]
    }
    return [dict create nut $nut gdet $gain voff $offset residual $worst]
}
