# Cultrim start-up time

source [file join [file dirname [info script]] envelope.tcl]

namespace eval startup {
    # share of the record, at its end, that gives the final amplitude
    variable tail_share 0.1
    # the two halves of that tail must agree this closely
    variable settled_limit 0.005
    # the record must start below this share of the final amplitude
    variable rest_limit 0.05
    variable reach 0.9
}

# Cycle times and amplitudes of a record of v(XP) - v(XN)
proc startup::cycles {path} {
    lassign [envelope::load $path 0 1] times values
    lassign [envelope::cycles $times $values] cycle_times amplitudes
    return [list $cycle_times $amplitudes]
}

# Final amplitude, and the time at which the envelope first reaches 90% of it
proc startup::measure {cycle_times amplitudes} {
    variable tail_share
    variable settled_limit
    variable rest_limit
    variable reach
    set count [llength $amplitudes]
    if {$count < 100 || $count != [llength $cycle_times]} {
        error "$count cycles, too few for a start-up"
    }

    # Final amplitude from the last tenth, whose halves must agree
    set size [expr {max(2, int($count * $tail_share) / 2 * 2)}]
    set tail [lrange $amplitudes end-[expr {$size - 1}] end]
    set half [expr {$size / 2}]
    set early 0.0
    set late 0.0
    foreach value [lrange $tail 0 [expr {$half - 1}]] {
        set early [expr {$early + $value / $half}]
    }
    foreach value [lrange $tail $half end] {
        set late [expr {$late + $value / $half}]
    }
    set final [expr {($early + $late) / 2}]
    if {abs($late - $early) > $settled_limit * $final} {
        error [format "amplitude still moves from %.4g to %.4g V at the end of the record" $early $late]
    }

    # The carrier must grow, from well below its final amplitude
    set first [lindex $amplitudes 0]
    if {$final < 10 * $first} {
        error [format "the oscillator does not start: %.4g V at first, %.4g V at the end" $first $final]
    }
    if {$first > $rest_limit * $final} {
        error [format "the record starts at %.4g V, not at rest below %.4g V" $first $final]
    }

    # Interpolate the first crossing of 90%
    set level [expr {$reach * $final}]
    set before_time [lindex $cycle_times 0]
    set before $first
    foreach time $cycle_times amplitude $amplitudes {
        if {$amplitude >= $level} {
            if {$time == $before_time} {
                return [list $final $time]
            }
            set share [expr {($level - $before) / ($amplitude - $before)}]
            return [list $final [expr {$before_time + $share * ($time - $before_time)}]]
        }
        set before_time $time
        set before $amplitude
    }
    error "the envelope never reaches 90% of its final amplitude"
}
