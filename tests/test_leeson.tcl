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

# Noise over the steady cycle
# A conductance g0 (1 + cos wt) has a mean of g0 and a mean square of
# 1.5 g0^2; a half-wave rectified g0 cos wt has a mean of g0 / pi.
proc waveform {shape periods {points 200}} {
    set period 1e-9
    set times {}
    set values {}
    for {set k 0} {$k <= $periods * $points} {incr k} {
        set t [expr {$k * $period / $points}]
        set phase [expr {2 * 3.14159265358979 * $t / $period}]
        lappend times [expr {1e-7 + $t}]
        switch -- $shape {
            raised {lappend values [expr {2e-3 * (1 + cos($phase))}]}
            square {lappend values [expr {pow(2e-3 * (1 + cos($phase)), 2)}]}
            rectified {lappend values [expr {max(0.0, 2e-3 * cos($phase))}]}
        }
    }
    return [list $times $values]
}

test cycle-1 {mean of a raised cosine over whole periods} -body {
    lassign [waveform raised 5] times values
    near [leeson::cycle_mean $times $values 1e-9] 2e-3 1e-7
} -result 1

test cycle-2 {mean square of a raised cosine is 1.5 g0 squared} -body {
    lassign [waveform square 5] times values
    near [expr {[leeson::cycle_mean $times $values 1e-9] / 4e-6}] 1.5 1e-4
} -result 1

test cycle-3 {a half-wave rectified cosine averages to g0 / pi} -body {
    lassign [waveform rectified 4 400] times values
    near [expr {[leeson::cycle_mean $times $values 1e-9] / 2e-3}] [expr {1 / 3.14159265358979}] 1e-4
} -result 1

test cycle-4 {a part period after the last whole one is left out} -body {
    lassign [waveform raised 5] times values
    set times [concat $times [list 1.051e-7 1.052e-7]]
    set values [concat $values [list 1.0 1.0]]
    near [leeson::cycle_mean $times $values 1e-9] 2e-3 1e-7
} -result 1

test cycle-5 {a record shorter than a period fails} -body {
    leeson::cycle_mean {0 1e-10 2e-10} {1 2 3} 1e-9
} -returnCodes error -result {the record holds no whole period}

test cycle-6 {a garbled value fails} -body {
    lassign [waveform raised 2] times values
    leeson::cycle_mean $times [lreplace $values 5 5 x] 1e-9
} -returnCodes error -match glob -result {value is not a number*}

# Contributions of two devices and one single noise source line, as ngspice
# prints them, and the rest of the total from devices not listed
set noise_text {frequency = 2.442e+09
inoise_spectrum = 1.0e-09
onoise_n.xtop.xcore.xm1p.nsg13_lv_nmos = 3.000000e-10
onoise_n.xtop.xcore.xm1p.nsg13_lv_nmos_rgate = 1.000000e-10
onoise_n.xtop.xcore.xbp.xrb.nr1 = 4.000000e-10
onoise_n.xtop.xcore.xbp.xrb.nr1_body thermal noise = 4.000000e-10
onoise_spectrum = 6.000000e-10
}

test weight-1 {devices are read by their instance and the total kept} -body {
    set noise [leeson::contributions $noise_text]
    list [dict get $noise total] [lsort [dict keys [dict get $noise devices]]]
} -result {6.000000e-10 {xtop.xcore.xbp.xrb xtop.xcore.xm1p}}

test weight-2 {weights scale each device's power, and the rest stays} -body {
    set noise [leeson::contributions $noise_text]
    set density [leeson::weighted_density $noise {xtop.xcore.xm1p 0.5 xtop.xcore.xbp.xrb 0.25}]
    near [expr {$density / 1e-20}] [expr {0.5 * 9 + 0.25 * 16 + 36 - 9 - 16}] 1e-9
} -result 1

test weight-3 {weights of 1 give back the total} -body {
    set noise [leeson::contributions $noise_text]
    near [expr {[leeson::weighted_density $noise {}] / 36e-20}] 1.0 1e-12
} -result 1

test weight-4 {a weight for a device that made no noise fails} -body {
    leeson::weighted_density [leeson::contributions $noise_text] {xtop.xcore.xm9 0.5}
} -returnCodes error -result {no noise contribution of xtop.xcore.xm9}

test weight-5 {a noise run without its total fails} -body {
    leeson::contributions [string map {onoise_spectrum onoise_missing} $noise_text]
} -returnCodes error -result {the noise run printed no onoise_spectrum}

test weight-6 {a garbled contribution fails} -body {
    leeson::contributions [string map {4.000000e-10 4.0x0e-10} $noise_text]
} -returnCodes error -match glob -result {noise of * is not a number*}

# Report and clean up
finish $scratch
