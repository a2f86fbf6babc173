# Leeson phase-noise estimate

namespace eval leeson {
    variable boltzmann 1.380649e-23
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
}

# Check one input, failing when it is missing, garbled or out of range
proc leeson::check {name value {range positive}} {
    if {$value eq {}} {
        error "$name is missing"
    }
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$name is not a number: $value"
    }
    switch -- $range {
        positive {
            if {$value <= 0} {
                error "$name must be positive: $value"
            }
        }
        nonnegative {
            if {$value < 0} {
                error "$name must not be negative: $value"
            }
        }
    }
    return $value
}

# Absolute temperature of a temperature in degrees Celsius
proc leeson::kelvin {celsius} {
    check temperature $celsius any
    set kelvin [expr {$celsius + 273.15}]
    return [check "absolute temperature" $kelvin]
}

# Value of a SPICE number with its scale suffix (139.2n, 1.40, 10meg)
proc leeson::number {text} {
    variable scales
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a SPICE number: \"$text\""
    }
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {[dict exists $scales [string index $suffix 0]]} {
        set scale [dict get $scales [string index $suffix 0]]
    }
    return [expr {$mantissa * $scale}]
}

# Motional Lm, Cm and Rm of the BVD subcircuit, and its unloaded Q at fs
proc leeson::motional {text {subckt cultrim_bvd}} {
    set inside 0
    set found 0
    set values [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        if {$first in {lm cm rm}} {
            if {[dict exists $values $first]} {
                error "$subckt has more than one $first"
            }
            if {[llength $words] < 4} {
                error "$subckt has no value for [lindex $words 0]"
            }
            dict set values $first [number [lindex $words 3]]
        }
    }
    if {!$found} {
        error "no subcircuit $subckt"
    }
    foreach name {lm cm rm} {
        if {![dict exists $values $name]} {
            error "$subckt has no $name"
        }
        check "$subckt $name" [dict get $values $name]
    }
    set q [expr {sqrt([dict get $values lm] / [dict get $values cm]) / [dict get $values rm]}]
    return [dict set values q $q]
}

# Trimmed code from the trim's output, which must hold exactly one code line
proc leeson::code {text} {
    set codes [regexp -all -line -inline {^code = (\S+)\s*$} $text]
    if {![llength $codes]} {
        error "the trim printed no code"
    }
    if {[llength $codes] > 2} {
        error "the trim printed more than one code"
    }
    set code [lindex $codes 1]
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "the trim printed a code that is not 0 to 15: $code"
    }
    return $code
}

# Netlist kind of each cell, from the comment lines that signoff writes
proc leeson::netlists {text} {
    set kinds [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell] && ![dict exists $kinds $cell]} {
            dict set kinds $cell schematic
        }
        if {[regexp {^\*\s*(\S+), extracted\M} $line -> cell]} {
            dict set kinds $cell extracted
        }
    }
    if {![dict size $kinds]} {
        error "the netlist has no subcircuit"
    }
    return $kinds
}

# Noise of a resistor over 4kTR, which is 1 for a device that makes thermal noise
proc leeson::thermal_ratio {density resistance kelvin} {
    variable boltzmann
    check "noise density" $density nonnegative
    check resistance $resistance
    check "absolute temperature" $kelvin
    return [expr {$density / (4 * $boltzmann * $kelvin * $resistance)}]
}

# Noise factor of the loop against the thermal noise of its series loss
# The open-circuit noise of the network around the motional branch adds to
# Rm's own noise.
proc leeson::noise_factor {density rm rloss kelvin} {
    variable boltzmann
    check "noise density" $density nonnegative
    check Rm $rm
    check "series loss" $rloss
    check "absolute temperature" $kelvin
    set thermal [expr {4 * $boltzmann * $kelvin}]
    return [expr {($density + $thermal * $rm) / ($thermal * $rloss)}]
}

# Loaded Q of a resonator whose Rm has a passive loss in series
proc leeson::loaded_q {q rm added} {
    check Q $q
    check Rm $rm
    check "added loss" $added nonnegative
    return [expr {$q * $rm / ($rm + $added)}]
}

# Carrier power dissipated in the series loss by the motional current
# The current is the amplitude over the transfer from the motional current
# to the amplitude, both peak.
proc leeson::signal_power {amplitude transfer rloss} {
    check amplitude $amplitude
    check transfer $transfer
    check "series loss" $rloss
    set current [expr {$amplitude / $transfer}]
    return [expr {0.5 * $current * $current * $rloss}]
}

# Single-sideband phase noise in dBc/Hz at an offset
# The formula is Leeson's (D. B. Leeson, "A simple model of feedback
# oscillator noise spectrum", Proc. IEEE, 1966), written as
# L = 2FkT/Ps (1 + (f0 / (2 QL fm))^2) (1 + fc / fm). The factor 2FkT/Ps
# holds when Ps is the carrier power dissipated in the series loss that sets
# QL and to which F is referred, because then the 1/f^2 part equals the
# series loop's own noise current against its carrier.
proc leeson::phase_noise {factor power loaded_q carrier offset kelvin {corner 0}} {
    variable boltzmann
    check "noise factor" $factor
    check "signal power" $power
    check "loaded Q" $loaded_q
    check carrier $carrier
    check offset $offset
    check "absolute temperature" $kelvin
    check "flicker corner" $corner nonnegative
    if {$factor < 1} {
        error "noise factor below 1: $factor"
    }
    set floor [expr {2 * $factor * $boltzmann * $kelvin / $power}]
    set resonator [expr {1 + pow($carrier / (2 * $loaded_q * $offset), 2)}]
    set flicker [expr {1 + $corner / $offset}]
    return [expr {10 * log10($floor * $resonator * $flicker)}]
}

# Each device's output noise from ngspice's noise1 plot, printed with
# pts-per-summary 1, in V/sqrt(Hz). Only whole-device lines are kept; the
# lines of a device's single noise sources carry a suffix after its model.
proc leeson::contributions {text} {
    set devices [dict create]
    set total {}
    foreach line [split $text \n] {
        if {![regexp {^onoise_(\S.*?)\s*=\s*(\S*)\s*$} [string trim $line] -> name value]} {
            continue
        }
        check "noise of $name" $value nonnegative
        if {$name eq "spectrum"} {
            set total $value
        } elseif {[regexp {^n\..*\.n(sg13_lv_[np]mos|r1)$} $name]} {
            dict set devices [regsub {\.n(sg13_lv_[np]mos|r1)$} [string range $name 2 end] {}] $value
        }
    }
    if {$total eq {}} {
        error "the noise run printed no onoise_spectrum"
    }
    if {![dict size $devices]} {
        error "the noise run printed no device's contribution"
    }
    return [dict create total $total devices $devices]
}

# Mean of a waveform over its whole periods, by the trapezoid rule, from the
# first sample to the last whole period before the record ends
proc leeson::cycle_mean {times values period} {
    check period $period
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "a waveform needs at least three samples and a value for each time"
    }
    set start [lindex $times 0]
    set periods [expr {int(([lindex $times end] - $start) / $period * (1 + 1e-9))}]
    if {$periods < 1} {
        error "the record holds no whole period"
    }
    set stop [expr {$start + $periods * $period}]
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        check time $t1 any
        check value $y1 any
        if {$t1 <= $t0} {
            error "time $t1 does not increase"
        }
        if {$t0 >= $stop} {
            break
        }
        if {$t1 > $stop} {
            set y1 [expr {$y0 + ($y1 - $y0) * ($stop - $t0) / ($t1 - $t0)}]
            set t1 $stop
        }
        set area [expr {$area + ($y0 + $y1) / 2.0 * ($t1 - $t0)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Output noise density (V^2/Hz) with each named device's power scaled by its
# weight, and every other device's kept as at rest. The part that no device
# line covers stays unweighted too.
proc leeson::weighted_density {noise weights} {
    set devices [dict get $noise devices]
    set total [dict get $noise total]
    set rest [expr {$total * $total}]
    set density 0.0
    dict for {name value} $devices {
        set rest [expr {$rest - $value * $value}]
    }
    dict for {name weight} $weights {
        if {![dict exists $devices $name]} {
            error "no noise contribution of $name"
        }
        check "weight of $name" $weight nonnegative
    }
    dict for {name value} $devices {
        set weight [expr {[dict exists $weights $name] ? [dict get $weights $name] : 1.0}]
        set density [expr {$density + $weight * $value * $value}]
    }
    return [expr {$density + max($rest, 0.0)}]
}
