#!/usr/bin/env tclsh
# Cultrim envelope fit

namespace eval envelope {
    variable minimum_samples 16
    variable minimum_points 40
    variable last_count 20
    variable tau_bounds {1e-9 1e-4}
    variable repeat_limit 0.02
    variable settled_limit 0.002
    # A record that drifts less than this share of its level, too slowly to
    # fix a time constant, stands at its last 20 points.
    variable drift_limit 0.01
    variable noise_limit 0.01
    variable residual_limit 0.25
    variable reach_limit 5.0
    variable regularity 0.25
}

proc envelope::finite {value} {
    expr {![catch {expr {abs($value) <= 1.7976931348623157e308}} ok] && $ok}
}

# Tcl reads 010 as octal, so every field is matched as a decimal before scan.
proc envelope::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    scan $text %g value
    if {![finite $value]} {
        error "$where: '$text' is out of range"
    }
    return $value
}

# A repeated time, which ngspice writes at a source breakpoint, fails unless
# repeats is set, and then the later sample stands.
proc envelope::load {path {column 0} {repeats 0}} {
    variable minimum_samples
    if {![regexp {^[0-9]+$} $column]} {
        error "column '$column' is not a pair index"
    }
    scan $column %d column
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Check every line, then keep one pair
    set times {}
    set values {}
    set width 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set where $path:$line_number
        if {$width == 0} {
            set width [llength $fields]
            if {$width % 2} {
                error "$where: $width columns, expected time and value pairs"
            }
            if {2 * $column + 1 >= $width} {
                error "$where: no pair $column in [expr {$width / 2}] pairs"
            }
        }
        if {[llength $fields] != $width} {
            error "$where: [llength $fields] columns, expected $width"
        }
        set numbers {}
        foreach field $fields {
            lappend numbers [number $field $where]
        }
        set time [lindex $numbers [expr {2 * $column}]]
        if {$repeats && [llength $times] && $time == [lindex $times end]} {
            set times [lreplace $times end end]
            set values [lreplace $values end end]
        } elseif {[llength $times] && $time <= [lindex $times end]} {
            error "$where: time $time does not increase"
        }
        lappend times $time
        lappend values [lindex $numbers [expr {2 * $column + 1}]]
    }

    if {[llength $times] < $minimum_samples} {
        error "$path: [llength $times] samples, too few for an envelope"
    }
    return [list $times $values]
}

# Fit a parabola through three points and return its vertex
proc envelope::vertex {t0 y0 t1 y1 t2 y2} {
    set u0 [expr {$t0 - $t1}]
    set u2 [expr {$t2 - $t1}]
    set d0 [expr {($y0 - $y1) / $u0}]
    set d2 [expr {($y2 - $y1) / $u2}]
    set a [expr {($d2 - $d0) / ($u2 - $u0)}]
    set b [expr {$d0 - $a * $u0}]
    if {$a >= 0} {
        return [list $t1 $y1]
    }
    set u [expr {min(max(-$b / (2.0 * $a), $u0), $u2)}]
    return [list [expr {$t1 + $u}] [expr {$y1 + $b * $u + $a * $u * $u}]]
}

proc envelope::cycles {times values} {
    variable regularity
    set count [llength $values]

    # Find interpolated zero crossings
    set indices {}
    set crossings {}
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        if {($before >= 0) != ($after >= 0)} {
            set t_before [lindex $times [expr {$i - 1}]]
            set t_after [lindex $times $i]
            lappend indices $i
            lappend crossings [expr {$t_before + ($t_after - $t_before) * $before / ($before - $after)}]
        }
    }
    if {[llength $crossings] < 3} {
        error "[llength $crossings] zero crossings, no oscillation"
    }

    # Reject irregular half cycles
    set durations {}
    foreach start [lrange $crossings 0 end-1] end [lrange $crossings 1 end] {
        lappend durations [expr {$end - $start}]
    }
    set median [lindex [lsort -real $durations] [expr {[llength $durations] / 2}]]
    foreach duration $durations start [lrange $crossings 0 end-1] {
        if {abs($duration - $median) > $regularity * $median} {
            error [format "irregular half cycle of %.4g s at %.6g s (median %.4g s)" \
                $duration $start $median]
        }
    }

    # Find each half-cycle peak
    set peak_times {}
    set peaks {}
    foreach first [lrange $indices 0 end-1] next [lrange $indices 1 end] start [lrange $crossings 0 end-1] {
        if {$next - $first < 3} {
            error [format "fewer than 3 samples in the half cycle at %.6g s" $start]
        }
        set sign [expr {[lindex $values $first] >= 0 ? 1.0 : -1.0}]
        set top $first
        for {set i $first} {$i < $next} {incr i} {
            if {$sign * [lindex $values $i] > $sign * [lindex $values $top]} {
                set top $i
            }
        }
        set points {}
        foreach i [list [expr {$top - 1}] $top [expr {$top + 1}]] {
            lappend points [lindex $times $i] [expr {$sign * [lindex $values $i]}]
        }
        lassign [vertex {*}$points] time peak
        lappend peak_times $time
        lappend peaks $peak
    }

    # Average each positive and negative half to cancel an offset
    set cycle_times {}
    set amplitudes {}
    foreach {time_a time_b} $peak_times {peak_a peak_b} $peaks {
        if {$time_b eq ""} {
            break
        }
        lappend cycle_times [expr {($time_a + $time_b) / 2.0}]
        lappend amplitudes [expr {($peak_a + $peak_b) / 2.0}]
    }
    set frequency [expr {([llength $crossings] - 1) / (2.0 * ([lindex $crossings end] - [lindex $crossings 0]))}]
    return [list $cycle_times $amplitudes $frequency]
}

proc envelope::windows {times values window} {
    if {[catch {number $window window} length] || $length <= 0} {
        error "window '$window' is not a positive time"
    }
    set window $length
    set count [llength $times]

    # Integrate by trapezoids
    set integral [list 0.0]
    set total 0.0
    for {set i 1} {$i < $count} {incr i} {
        set total [expr {$total + ([lindex $times $i] - [lindex $times $i-1]) * ([lindex $values $i] + [lindex $values $i-1]) / 2.0}]
        lappend integral $total
    }

    # Average each whole window
    set start [lindex $times 0]
    set windows [expr {int(([lindex $times end] - $start) / $window)}]
    set centres {}
    set averages {}
    set k 0
    set previous 0.0
    for {set w 1} {$w <= $windows} {incr w} {
        set edge [expr {$start + $w * $window}]
        while {$k < $count - 2 && [lindex $times $k+1] <= $edge} {
            incr k
        }
        set t0 [lindex $times $k]
        set y0 [lindex $values $k]
        set slope [expr {([lindex $values $k+1] - $y0) / ([lindex $times $k+1] - $t0)}]
        set y [expr {$y0 + $slope * ($edge - $t0)}]
        set area [expr {[lindex $integral $k] + ($edge - $t0) * ($y0 + $y) / 2.0}]
        lappend centres [expr {$edge - $window / 2.0}]
        lappend averages [expr {($area - $previous) / $window}]
        set previous $area
    }
    return [list $centres $averages]
}

# Solve A and B of A + B exp(-(t - t0) / tau) for one tau
proc envelope::solve {times values tau} {
    set t0 [lindex $times 0]
    set count [llength $times]
    set gains {}
    set sum_g 0.0
    set sum_y 0.0
    foreach t $times y $values {
        set g [expr {exp(-($t - $t0) / $tau)}]
        lappend gains $g
        set sum_g [expr {$sum_g + $g}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_g [expr {$sum_g / $count}]
    set mean_y [expr {$sum_y / $count}]
    set s_gg 0.0
    set s_gy 0.0
    set s_yy 0.0
    foreach g $gains y $values {
        set dg [expr {$g - $mean_g}]
        set dy [expr {$y - $mean_y}]
        set s_gg [expr {$s_gg + $dg * $dg}]
        set s_gy [expr {$s_gy + $dg * $dy}]
        set s_yy [expr {$s_yy + $dy * $dy}]
    }
    set b [expr {$s_gg > 0 ? $s_gy / $s_gg : 0.0}]
    set a [expr {$mean_y - $b * $mean_g}]
    set error_sum [expr {max($s_yy - $b * $s_gy, 0.0)}]
    return [list $error_sum $a $b]
}

# Mean of the last 20 points of a list
proc envelope::last_mean {values} {
    variable last_count
    set tail [lrange $values end-[expr {$last_count - 1}] end]
    return [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]
}

proc envelope::fit {times values} {
    variable minimum_points
    variable tau_bounds
    variable repeat_limit
    variable settled_limit
    variable noise_limit
    variable residual_limit
    variable reach_limit
    variable drift_limit
    set count [llength $values]
    if {$count < $minimum_points} {
        error "$count envelope points, at least $minimum_points needed"
    }

    # Scan log tau, then refine by golden section
    lassign $tau_bounds tau_low tau_high
    set x_low [expr {log($tau_low)}]
    set x_high [expr {log($tau_high)}]
    set steps 60
    set scan {}
    for {set i 0} {$i <= $steps} {incr i} {
        set x [expr {$x_low + ($x_high - $x_low) * $i / $steps}]
        lappend scan [lindex [solve $times $values [expr {exp($x)}]] 0]
    }
    set best [lsearch -exact -real $scan [tcl::mathfunc::min {*}$scan]]
    set left [expr {$x_low + ($x_high - $x_low) * max($best - 1, 0) / $steps}]
    set right [expr {$x_low + ($x_high - $x_low) * min($best + 1, $steps) / $steps}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set inner_left [expr {$right - $ratio * ($right - $left)}]
    set inner_right [expr {$left + $ratio * ($right - $left)}]
    set error_left [lindex [solve $times $values [expr {exp($inner_left)}]] 0]
    set error_right [lindex [solve $times $values [expr {exp($inner_right)}]] 0]
    while {$right - $left > 1e-5} {
        if {$error_left <= $error_right} {
            set right $inner_right
            set inner_right $inner_left
            set error_right $error_left
            set inner_left [expr {$right - $ratio * ($right - $left)}]
            set error_left [lindex [solve $times $values [expr {exp($inner_left)}]] 0]
        } else {
            set left $inner_left
            set inner_left $inner_right
            set error_left $error_right
            set inner_right [expr {$left + $ratio * ($right - $left)}]
            set error_right [lindex [solve $times $values [expr {exp($inner_right)}]] 0]
        }
    }
    set x [expr {($left + $right) / 2.0}]
    set tau [expr {exp($x)}]
    lassign [solve $times $values $tau] error_sum asymptote change_weight
    set pinned [expr {$x - $x_low < 0.05 || $x_high - $x < 0.05}]

    # Summarise the fitted curve
    set t0 [lindex $times 0]
    set span [expr {[lindex $times end] - $t0}]
    set initial [expr {$asymptote + $change_weight}]
    set final [expr {$asymptote + $change_weight * exp(-$span / $tau)}]
    set change [expr {abs($final - $initial)}]
    set scale [expr {max(abs($initial), abs($final))}]
    set rms [expr {sqrt($error_sum / $count)}]
    set last [last_mean $values]
    foreach name {asymptote initial tau rms last} {
        if {![finite [set $name]]} {
            error "fit gave a non-finite $name"
        }
    }
    set growing [expr {abs($final) > abs($initial)}]
    set described [format "tau %.3g s, change %.3g, rms %.3g" $tau $change $rms]

    # Judge the fit
    if {$change <= $settled_limit * $scale} {
        # A flat record fixes no time constant, so its end value stands for the asymptote.
        if {$rms > $noise_limit * $scale} {
            error "flat envelope too noisy ($described)"
        }
        set settled 1
        set asymptote $final
    } elseif {$change <= $drift_limit * $scale
              && ($x_high - $x < 0.05 || abs($asymptote - $final) > $reach_limit * $change)} {
        # A slow drift pins tau high or puts the asymptote far beyond the
        # record. Below the drift limit the record ends within about a drift
        # of any plausible asymptote.
        if {$rms > $noise_limit * $scale} {
            error "drifting envelope too noisy ($described)"
        }
        set settled 2
        set asymptote $last
    } else {
        set settled 0
        set reach [expr {abs($asymptote - $final)}]
        if {$growing && ($pinned || $reach > $reach_limit * $change)} {
            error "envelope grows without settling ($described)"
        }
        if {$pinned} {
            error "tau pinned at a bound while the envelope changes ($described)"
        }
        if {$reach > $reach_limit * $change} {
            error "asymptote lies too far beyond the record ($described)"
        }
        if {$rms > $residual_limit * $change} {
            error "residual too large for the change fitted ($described)"
        }
    }

    set repeat [expr {abs($asymptote - $last) > $repeat_limit * abs($last)}]
    return [dict create asymptote $asymptote initial $initial tau $tau \
        last $last rms $rms repeat $repeat settled $settled points $count]
}

proc envelope::amplitude {path {column 0}} {
    lassign [load $path $column] times values
    lassign [cycles $times $values] cycle_times amplitudes frequency
    set result [fit $cycle_times $amplitudes]
    if {[dict get $result asymptote] <= 0} {
        error "amplitude asymptote [dict get $result asymptote] is not positive"
    }
    dict set result frequency $frequency
    return $result
}

proc envelope::level {path window {column 0}} {
    lassign [load $path $column] times values
    return [fit {*}[windows $times $values $window]]
}

# Mean of the last 20 cycles (amplitude) or windows (level), with no fit, for
# a record that stands still while another record of the same run is fitted
proc envelope::standing {path {window {}} {column 0}} {
    variable last_count
    lassign [load $path $column] times values
    if {$window eq {}} {
        set points [lindex [cycles $times $values] 1]
    } else {
        set points [lindex [windows $times $values $window] 1]
    }
    if {[llength $points] < $last_count} {
        error "[llength $points] points, at least $last_count needed"
    }
    return [last_mean $points]
}

# Level fitted with a time constant taken from another record, for a reading
# that follows the amplitude but drifts too little to fix a tau of its own
proc envelope::follow {path window tau {column 0}} {
    variable minimum_points
    variable repeat_limit
    variable residual_limit
    if {[catch {number $tau tau} tau] || $tau <= 0} {
        error "tau '$tau' is not a positive time"
    }
    lassign [load $path $column] times values
    lassign [windows $times $values $window] centres averages
    set count [llength $averages]
    if {$count < $minimum_points} {
        error "$count windows, at least $minimum_points needed"
    }
    lassign [solve $centres $averages $tau] error_sum asymptote change_weight
    set span [expr {[lindex $centres end] - [lindex $centres 0]}]
    set change [expr {abs($change_weight * (1.0 - exp(-$span / $tau)))}]
    set rms [expr {sqrt($error_sum / $count)}]
    set last [last_mean $averages]
    foreach name {asymptote rms last} {
        if {![finite [set $name]]} {
            error "fit gave a non-finite $name"
        }
    }
    if {$rms > $residual_limit * max($change, 1e-3 * abs($last))} {
        error [format "record does not follow tau %.3g s (rms %.3g, change %.3g)" $tau $rms $change]
    }
    set repeat [expr {abs($asymptote - $last) > $repeat_limit * abs($last)}]
    return [dict create asymptote $asymptote initial [expr {$asymptote + $change_weight}] tau $tau \
        last $last rms $rms repeat $repeat settled 0 points $count]
}

proc envelope::command {arguments} {
    set usage "usage: envelope.tcl amplitude FILE ?-column N? | level FILE -window SECONDS ?-column N?"
    if {[llength $arguments] < 2 || [llength $arguments] % 2} {
        error $usage
    }
    set options [dict create -column 0]
    lassign $arguments mode path
    foreach {option value} [lrange $arguments 2 end] {
        if {$option ni {-column -window}} {
            error "unknown option '$option'\n$usage"
        }
        dict set options $option $value
    }

    switch -- $mode {
        amplitude {
            set result [amplitude $path [dict get $options -column]]
        }
        level {
            if {![dict exists $options -window]} {
                error "level needs -window SECONDS\n$usage"
            }
            set result [level $path [dict get $options -window] [dict get $options -column]]
        }
        default {
            error "unknown mode '$mode'\n$usage"
        }
    }

    set lines {}
    dict for {name value} $result {
        if {$name in {repeat settled points}} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.6g" $name $value]
        }
    }
    return [join $lines \n]
}

proc envelope::main {arguments} {
    if {[catch {command $arguments} result]} {
        puts stderr "envelope: $result"
        return 1
    }
    puts $result
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [envelope::main $argv]
}
