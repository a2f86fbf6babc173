# Cultrim settling after a code step

source [file join [file dirname [file normalize [info script]]] envelope.tcl]

namespace eval settle {
    variable band 0.01
    variable minimum_before 8
}

# Keep the points of a record from one time up to another
proc settle::slice {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach t $times y $values {
        if {$t >= $from && $t <= $to} {
            lappend kept_times $t
            lappend kept_values $y
        }
    }
    return [list $kept_times $kept_values]
}

proc settle::mean {values what} {
    variable minimum_before
    if {[llength $values] < $minimum_before} {
        error "[llength $values] points of $what, at least $minimum_before needed"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Final level of a segment, fitted over its last span
proc settle::final {times values stop span what} {
    lassign [slice $times $values [expr {$stop - $span}] $stop] fit_times fit_values
    if {[catch {envelope::fit $fit_times $fit_values} result]} {
        error "no final $what: $result"
    }
    return [dict get $result asymptote]
}

# Settling of the windowed reading after one step. The reading must move
# past the band in the given direction, and stand inside the band over the
# fitted span, or the step has no settling time.
proc settle::step {times values start stop window span before direction} {
    variable band
    lassign [slice $times $values $start $stop] segment_times segment_values
    if {[llength $segment_times] < $envelope::minimum_samples} {
        error [format "no reading between %.4g and %.4g s" $start $stop]
    }
    lassign [envelope::windows $segment_times $segment_values $window] centres averages
    set final [final $centres $averages $stop $span reading]
    set limit [expr {$band * abs($final)}]
    set moved [expr {($final - $before) * $direction}]
    if {$moved <= $limit} {
        error [format "the reading moved from %.4g to %.4g, not %s by more than %g%%" \
            $before $final [expr {$direction > 0 ? "up" : "down"}] [expr {100 * $band}]]
    }

    # Find the end of the last window outside the band
    set settled $start
    foreach centre $centres average $averages {
        if {abs($average - $final) > $limit} {
            set settled [expr {$centre + $window / 2.0}]
        }
    }
    if {$settled > $stop - $span} {
        error [format "the reading is outside 1%% of %.4g at %.4g s, within the last %.3g s of its segment" \
            $final $settled $span]
    }
    return [dict create final $final settle [expr {$settled - $start}]]
}

# Lowest cycle amplitude of a segment below the lower of the levels before
# and after it, in percent of that level
proc settle::dip {cycle_times amplitudes start stop span before} {
    lassign [slice $cycle_times $amplitudes $start $stop] segment_times segment_values
    set after [final $segment_times $segment_values $stop $span "carrier level"]
    set lower [expr {min($before, $after)}]
    if {$lower <= 0} {
        error "carrier level $lower is not positive"
    }
    set lowest [tcl::mathfunc::min {*}$segment_values]
    return [dict create after $after dip [expr {max(0.0, ($lower - $lowest) / $lower * 100.0)}]]
}

# Settling and carrier dip for each step of one record. Steps is a list of
# step times and directions (1 up, -1 down). Each segment runs from its step
# to the next, or to stop.
proc settle::record {reading_path carrier_path steps stop window span} {
    lassign [envelope::load $reading_path 0 1] reading_times readings
    lassign [envelope::load $carrier_path 0 1] carrier_times carrier
    foreach name {reading carrier} {
        set end [lindex [set ${name}_times] end]
        if {$end < $stop - $window} {
            error [format "the %s record ends at %.4g s, before %.4g s" $name $end $stop]
        }
    }
    lassign [envelope::cycles $carrier_times $carrier] cycle_times amplitudes

    # Take the levels before the first step
    set first [lindex $steps 0]
    set start [lindex $reading_times 0]
    lassign [slice $reading_times $readings $start $first] lead_times lead_values
    if {[llength $lead_times] < $envelope::minimum_samples} {
        error "no reading before the first step"
    }
    set reading_before [mean [lindex [envelope::windows $lead_times $lead_values $window] 1] "reading before the first step"]
    set carrier_before [mean [lindex [slice $cycle_times $amplitudes $start $first] 1] "carrier before the first step"]

    set settles {}
    set dips {}
    set problems {}
    set times [concat [dict keys $steps] [list $stop]]
    foreach {time direction} $steps next [lrange $times 1 end] {
        set where [format "step at %.4g s" $time]
        if {$next <= $time + $span} {
            error [format "%s: its segment ends at %.4g s, within the fitted span" $where $next]
        }

        # Settle the reading against the level before the step
        set settle {}
        if {$reading_before eq {}} {
            lappend problems "$where: no reading level before it"
        } elseif {[catch {step $reading_times $readings $time $next $window $span $reading_before $direction} result]} {
            lappend problems "$where: $result"
            set reading_before {}
        } else {
            set settle [dict get $result settle]
            set reading_before [dict get $result final]
        }
        lappend settles $settle

        # Find the carrier's dip
        set dip {}
        if {$carrier_before eq {}} {
            lappend problems "$where: no carrier level before it"
        } elseif {[catch {dip $cycle_times $amplitudes $time $next $span $carrier_before} result]} {
            lappend problems "$where: $result"
            set carrier_before {}
        } else {
            set dip [dict get $result dip]
            set carrier_before [dict get $result after]
        }
        lappend dips $dip
    }
    return [dict create settle $settles dip $dips problems $problems]
}
