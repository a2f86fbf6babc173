# Leeson estimate tests

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root meas leeson.tcl]
set scratch [scratch_folder leeson]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Known answers
# 2FkT/Ps = 1.6568e-17 and (1 + 2.4^2) = 6.76 give -159.508 dBc/Hz, so a
# factor of 2 anywhere moves it by 3 dB.
test known-1 {phase noise of a known case} -body {
    near [leeson::phase_noise 2 1e-3 500 2.4e9 1e6 300] -159.5079 0.005
} -result 1

test known-2 {a second known case, 1/f^2 dominated} -body {
    near [leeson::phase_noise 1 1e-6 1000 1e9 100e3 290] -126.8152 0.005
} -result 1

test known-3 {a flicker corner at the offset adds 3.01 dB} -body {
    near [leeson::phase_noise 2 1e-3 500 2.4e9 1e6 300 1e6] -156.4976 0.005
} -result 1

test known-4 {twice the noise factor is 3.01 dB more, twice the power 3.01 dB less} -body {
    set base [leeson::phase_noise 3 2e-5 1200 2.44e9 1e6 300]
    list [near [expr {[leeson::phase_noise 6 2e-5 1200 2.44e9 1e6 300] - $base}] 3.0103 0.001] \
        [near [expr {[leeson::phase_noise 3 4e-5 1200 2.44e9 1e6 300] - $base}] -3.0103 0.001]
} -result {1 1}

test known-5 {noise falls as the offset grows} -body {
    expr {[leeson::phase_noise 3 2e-5 1200 2.44e9 1e5 300] > [leeson::phase_noise 3 2e-5 1200 2.44e9 1e6 300]}
} -result 1

# The 1/f^2 part against a series loop whose loss is cancelled. The loop
# current's noise is Sv / (2 Lm w)^2, half of it in phase, over a carrier of
# I^2 / 2, where the offset is far inside the resonator's bandwidth.
test loop-1 {Leeson's 1/f^2 part equals the noise of a series loop} -body {
    set kelvin 300.0
    set lm 139.2e-9
    set rloss 1.8
    set current 4.5e-3
    set carrier 2.44e9
    set offset 1e3
    set density [expr {5 * 4 * 1.380649e-23 * $kelvin * $rloss}]
    set omega [expr {2 * acos(-1) * $offset}]
    set loop [expr {10 * log10($density / (4 * $lm * $lm * $omega * $omega * $current * $current))}]
    set factor [leeson::noise_factor [expr {$density - 4 * 1.380649e-23 * $kelvin * 1.4}] 1.4 $rloss $kelvin]
    set power [expr {0.5 * $current * $current * $rloss}]
    set loaded [expr {2 * acos(-1) * $carrier * $lm / $rloss}]
    list [near $factor 5.0 1e-9] [near [leeson::phase_noise $factor $power $loaded $carrier $offset $kelvin] $loop 0.001]
} -result {1 1}

# Loop figures
test figures-1 {noise factor of a known loop} -body {
    set thermal [expr {4 * 1.380649e-23 * 300}]
    near [leeson::noise_factor [expr {3 * $thermal}] 1.0 2.0 300] 2.0 1e-9
} -result 1

test figures-2 {loaded Q} -body {
    near [leeson::loaded_q 1500 1.4 0.35] 1200.0 1e-9
} -result 1

test figures-3 {signal power in the series loss} -body {
    near [leeson::signal_power 0.4 100 2.0] 16e-6 1e-15
} -result 1

test figures-4 {thermal ratio of an ideal resistor is 1} -body {
    near [leeson::thermal_ratio [expr {4 * 1.380649e-23 * 253.15 * 2000}] 2000 253.15] 1.0 1e-9
} -result 1

test figures-5 {absolute temperature} -body {
    list [near [leeson::kelvin -20] 253.15 1e-9] [near [leeson::kelvin 85] 358.15 1e-9]
} -result {1 1}

# Parsing
test parse-1 {SPICE numbers with scale suffixes} -body {
    lmap text {139.2n 31.6f 1.40 10meg 0.6P 2k 1e-3 5u 1.0nH} {format %.6g [leeson::number $text]}
} -result {1.392e-07 3.16e-14 1.4 1e+07 6e-13 2000 0.001 5e-06 1e-09}

test parse-2 {motional branch of the project's resonator} -body {
    set handle [open [file join $root bench resonator.spice]]
    set values [leeson::motional [read $handle]]
    close $handle
    list [format %.4g [dict get $values lm]] [format %.4g [dict get $values cm]] \
        [format %.3g [dict get $values rm]] [near [dict get $values q] 1500 5]
} -result {1.392e-07 3.16e-14 1.4 1}

test parse-3 {trimmed code among progress lines} -body {
    leeson::code "model at tt: trim at 1.2 V and 27 C\nsearch read code 7 395.0 mV\ncode = 7\nat 1.14 V: 374 mV"
} -result 7

test parse-4 {netlist kinds from signoff's comments} -body {
    leeson::netlists "* cultrim_core, extracted by the project\n.subckt cultrim_core XP XN\n.ends\n.subckt cultrim_det VDD\n.ends"
} -result {cultrim_core extracted cultrim_det schematic}

# Inputs that must fail
test input-1 {missing signal power fails} -body {
    leeson::phase_noise 2 {} 500 2.4e9 1e6 300
} -returnCodes error -result {signal power is missing}

test input-2 {garbled noise factor fails} -body {
    leeson::phase_noise 2O 1e-3 500 2.4e9 1e6 300
} -returnCodes error -match glob -result {noise factor is not a number*}

test input-3 {a value that ngspice left at its failure mark fails} -body {
    leeson::phase_noise 2 1e-3 500 nan 1e6 300
} -returnCodes error -match glob -result {carrier is not a number*}

test input-4 {zero or negative power fails} -body {
    leeson::phase_noise 2 -1e-3 500 2.4e9 1e6 300
} -returnCodes error -match glob -result {signal power must be positive*}

test input-5 {a noise factor below 1 fails} -body {
    leeson::phase_noise 0.5 1e-3 500 2.4e9 1e6 300
} -returnCodes error -match glob -result {noise factor below 1*}

test input-6 {negative added loss fails} -body {
    leeson::loaded_q 1500 1.4 -0.2
} -returnCodes error -match glob -result {added loss must not be negative*}

test input-7 {trim output without a code fails} -body {
    leeson::code "model at tt: trim at 1.2 V and 27 C\ntrim failed"
} -returnCodes error -result {the trim printed no code}

test input-8 {trim output with a garbled code fails} -body {
    leeson::code "code = seven"
} -returnCodes error -match glob -result {*not 0 to 15*}

test input-9 {resonator without Rm fails} -body {
    leeson::motional ".subckt cultrim_bvd A B\nLm A m1 139.2n\nCm m1 B 31.6f\n.ends"
} -returnCodes error -result {cultrim_bvd has no rm}

test input-10 {garbled SPICE number fails} -body {
    leeson::number 1.4.0
} -returnCodes error -match glob -result {not a SPICE number*}

# Report and clean up
finish $scratch
