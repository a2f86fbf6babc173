# Cultrim phase-noise estimate

source [file join [file dirname [info script]] steady.tcl]
source [file join $steady::root meas leeson.tcl]

# ngspice has no periodic noise analysis, and its devices make no noise in a
# transient. The noise here is therefore the .noise analysis at the DC
# operating point, where the core's small-signal gain is several times its
# gain at the carrier's amplitude, and the figures are Leeson's estimates
# from it, one at rest and one with the core's noise weighted over the
# steady cycle, not periodic-noise results.
namespace eval pn {
    variable offset 1e6
    # AC sweep around fs for the loop's resonance, which the load capacitance
    # pulls some 40 MHz up
    variable sweep {2.38e9 2.50e9 121}
    # poly resistors of the boost cells, the largest resistor noise at the tank
    variable resistors {rhigh {w=0.5e-6 l=1.5e-6} rppd {w=0.5e-6 l=4.7e-6}}
    variable check_frequency 2.4e9
    variable tolerance 0.1
    variable package "Xpkg bp bn xp xn 0 cultrim_package"
    # core transistors, and the boost cells' resistors with the output device
    # that carries their noise to the tank
    variable transistors {
        xtop.xcore.xm1p xtop.xcore.xm1n xtop.xcore.xbp.xma xtop.xcore.xbn.xma
        xtop.xcore.xbp.xmb xtop.xcore.xbn.xmb
    }
    variable amplified {
        xtop.xcore.xbp.xra xtop.xcore.xbp.xmb xtop.xcore.xbp.xrb xtop.xcore.xbp.xmb
        xtop.xcore.xbp.xrs xtop.xcore.xbp.xmb xtop.xcore.xbp.xrsp xtop.xcore.xbp.xmb
        xtop.xcore.xbn.xra xtop.xcore.xbn.xmb xtop.xcore.xbn.xrb xtop.xcore.xbn.xmb
        xtop.xcore.xbn.xrs xtop.xcore.xbn.xmb xtop.xcore.xbn.xrsp xtop.xcore.xbn.xmb
    }
}

# Write a deck under the run's folder and run it with the sparse solver
# This ngspice refuses .noise under KLU, so the solver is checked in the log.
proc pn::simulate {name title body} {
    set path [file join $::env(SIGNOFF_DIR) $name.sp]
    set handle [open $path w]
    puts $handle $title
    puts $handle $body
    puts $handle ".end"
    close $handle
    set text [steady::simulate $path]
    if {[regexp -nocase {using klu} $text] || ![regexp -nocase {using sparse} $text]} {
        error "$name did not run on the sparse solver"
    }
    return $text
}

# Check that rhigh and rppd make their thermal noise in .noise
# Both are r3_cmc OSDI devices, and a model that made no noise would leave
# every resistor of the core out of F.
proc pn::resistor_check {vdd temp} {
    variable resistors
    variable check_frequency
    variable tolerance
    set lines [list [steady::header $vdd $temp] ".option sparse"]
    set index 0
    foreach {model size} $resistors {
        incr index
        lappend lines "Iin$index 0 r$index dc 0 ac 1" "XR$index r$index 0 0 $model $size m=1 b=0"
    }
    lappend lines ".control" "set num_threads=1" "op" "ac lin 1 $check_frequency $check_frequency"
    set index 0
    foreach {model size} $resistors {
        incr index
        lappend lines "let real$index = real(v(r$index))" "echo \"real$index = \$&real$index\""
    }
    set index 0
    foreach {model size} $resistors {
        incr index
        lappend lines "noise v(r$index) Iin$index lin 1 $check_frequency $check_frequency" \
            "let noise$index = onoise_spectrum^2" "echo \"noise$index = \$&noise$index\""
    }
    lappend lines ".endc"
    set text [simulate pn-resistors "Cultrim poly-resistor noise check, $vdd V, $temp C" [join $lines \n]]

    set kelvin [leeson::kelvin $temp]
    set index 0
    foreach {model size} $resistors {
        incr index
        set resistance [steady::value $text real$index]
        set ratio [leeson::thermal_ratio [steady::value $text noise$index] $resistance $kelvin]
        puts [format "resistor check: %s %s, %.1f ohm at %.2f GHz, noise %.4f of 4kTR" \
            $model $size $resistance [expr {$check_frequency / 1e9}] $ratio]
        if {abs($ratio - 1) > $tolerance} {
            error [format "%s makes %.3g of its thermal noise in .noise, so F can't be trusted" $model $ratio]
        }
    }
}

# Trim on the model, passing its progress through
proc pn::trimmed_code {} {
    set command [list tclsh [file join $steady::root benches model.tcl] trim]
    set pipe [open |[concat $command [list 2>@1]]]
    set text {}
    while {[gets $pipe line] >= 0} {
        puts "trim: $line"
        flush stdout
        append text $line \n
    }
    if {[catch {close $pipe} message]} {
        error "the trim on the model failed: $message"
    }
    return [leeson::code $text]
}

# Resonance, load and noise of the network that the motional branch sees
# The motional branch is replaced by a 1 A AC current source across the BVD,
# as in the Rneg run, and everything else is the steady runs' circuit. A
# passive copy of the package and the static branch, loaded by the circuit's
# own susceptance at the resonance, gives the loss that the package adds.
proc pn::network {code vdd temp motional} {
    variable sweep
    variable package
    lassign $sweep start stop points
    set lm [format %.6g [dict get $motional lm]]
    set cm [format %.6g [dict get $motional cm]]
    set body [join [list \
        "op" \
        "ac lin $points $start $stop" \
        "let omega = 2 * pi * frequency" \
        "let zext = v(bp) - v(bn)" \
        "let reactance = imag(zext) + omega * $lm - 1 / (omega * $cm)" \
        "let yload = (i(vsensep) - i(vsensen)) / 2 / (v(xp) - v(xn))" \
        "let cload = imag(yload) / omega" \
        "let gload = real(yload)" \
        "let rext = real(zext)" \
        "let transfer = mag(v(xp) - v(xn))" \
        "let carrier = 1e30" \
        "meas ac carrier when reactance=0" \
        "echo \"carrier = \$&carrier\"" \
        "meas ac cfit find cload at=\$&carrier" \
        "meas ac gfit find gload at=\$&carrier" \
        "meas ac rfit find rext at=\$&carrier" \
        "meas ac hfit find transfer at=\$&carrier" \
        "echo \"cload = \$&cfit\"" \
        "echo \"gload = \$&gfit\"" \
        "echo \"rext = \$&rfit\"" \
        "echo \"transfer = \$&hfit\"" \
        "set frequency = \"\$&carrier\"" \
        "alter cpass = \$&cfit" \
        "let cset = @cpass\[capacitance\]" \
        "echo \"cset = \$&cset\"" \
        "ac lin 1 \$frequency \$frequency" \
        "let rpass = real(v(bpass) - v(bnpass))" \
        "echo \"rpass = \$&rpass\"" \
        "noise v(bp,bn) Iac lin 1 \$frequency \$frequency 1" \
        "let density = onoise_spectrum^2" \
        "echo \"density = \$&density\"" \
        "print all"] \n]
    set path [steady::deck pn-network $code $vdd $temp $body static]

    # Sense the circuit's current at XP and XN, and add the passive copy
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set found 0
    set deck [list "Cultrim phase-noise network, code $code, $vdd V, $temp C"]
    foreach line [lrange $lines 1 end] {
        if {$line eq $package} {
            lappend deck "Xpkg bp bn pkp pkn 0 cultrim_package" "Vsensep pkp xp 0" "Vsensen pkn xn 0"
            incr found
            continue
        }
        if {$line eq ".control"} {
            lappend deck ".option sparse" \
                "Xpkgpass bpass bnpass xpass xnpass 0 cultrim_package" \
                "Xc0pass bpass bnpass cultrim_bvd_static" \
                "Cpass xpass xnpass 1p" \
                "Rpassp xpass 0 1e9" "Rpassn xnpass 0 1e9" \
                "Iacpass bnpass bpass dc 0 ac 1"
            incr found
        }
        lappend deck $line
    }
    if {$found != 2} {
        error "the steady deck has no single package line and .control line to change"
    }
    set text [simulate pn-network [lindex $deck 0] [join [lrange $deck 1 end] \n]]

    set result [dict create noise [leeson::contributions $text]]
    foreach name {carrier cload gload rext transfer cset rpass density} {
        set value [steady::value $text $name]
        if {abs($value) > 1e20} {
            error "the network run found no resonance between $start and $stop Hz"
        }
        dict set result $name $value
    }
    if {[dict get $result cload] <= 0} {
        error "the circuit is not capacitive at the resonance"
    }
    if {abs([dict get $result cset] - [dict get $result cload]) > 1e-3 * [dict get $result cload]} {
        error "the passive copy's load was not set to the circuit's capacitance"
    }
    return $result
}

# Weight of each core device's noise over the steady cycle
# A device's channel noise follows its conductance, so it takes the mean of
# gm over the cycle against gm at rest. A boost cell's resistors reach the
# tank through its output device, so their noise takes the mean of that
# device's gm squared. Every other device keeps its noise at rest.
proc pn::cycle_weights {code vdd temp amplitude} {
    variable transistors
    variable amplified
    set period $steady::period
    set stop [expr {$steady::skip + 144 * $period}]
    set from [expr {$stop - 40 * $period}]
    set dir $::env(SIGNOFF_DIR)
    set probes [dict create]
    foreach device $transistors {
        dict set probes $device "@n.$device.nsg13_lv_nmos\[gm\]"
    }
    set lines [list "save [join [dict values $probes] { }]" "op"]
    set index 0
    dict for {device probe} $probes {
        incr index
        lappend lines "let rest$index = $probe" "echo \"rest$index = \$&rest$index\""
    }
    lappend lines "tran 2p $stop $from 8p"
    set index 0
    dict for {device probe} $probes {
        lappend lines "wrdata [file join $dir pn-gm[incr index]] $probe"
    }
    set text [steady::simulate [steady::deck pn-cycle $code $vdd $temp [join $lines \n] full $amplitude]]

    # Mean gm and mean gm squared of each device over the record
    set means [dict create]
    set index 0
    dict for {device probe} $probes {
        set rest [steady::value $text rest[incr index]]
        leeson::check "gm at rest of $device" $rest
        lassign [envelope::load [steady::datafile $dir pn-gm$index] 0 1] times values
        set squares [lmap value $values {expr {$value * $value}}]
        dict set means $device [list \
            [expr {[leeson::cycle_mean $times $values $period] / $rest}] \
            [expr {[leeson::cycle_mean $times $squares $period] / ($rest * $rest)}]]
    }

    # Weight each device's noise
    set weights [dict create]
    dict for {device mean} $means {
        dict set weights $device [lindex $mean 0]
        puts [format "cycle: %s mean gm %.3f of rest, mean gm squared %.3f" $device {*}$mean]
    }
    dict for {device output} $amplified {
        dict set weights $device [lindex [dict get $means $output] 1]
    }
    return $weights
}

proc pn::main {} {
    variable offset
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    set temp $::env(SIGNOFF_TEMP)
    puts "pn at $corner: $vdd V and $temp C"

    # Name the netlists that signoff gives
    set handle [open $::env(SIGNOFF_NETLIST)]
    set kinds [leeson::netlists [read $handle]]
    close $handle
    set words {}
    foreach cell {cultrim_core cultrim_dac cultrim_det cultrim_buf} {
        if {![dict exists $kinds $cell]} {
            error "the netlist has no $cell"
        }
        lappend words "$cell [dict get $kinds $cell]"
    }
    puts "pn: on the netlists that signoff gives ([join $words {, }])"

    # Read the motional branch
    set handle [open [file join $steady::root bench resonator.spice]]
    set motional [leeson::motional [read $handle]]
    close $handle

    # Check the poly resistors' noise
    resistor_check $vdd $temp

    # Trim, then run the whole circuit at the corner's own supply and temperature
    set code [trimmed_code]
    puts "code = $code"
    set steady [steady::run $code $vdd $temp [steady::guess $code] {amplitude}]
    set amplitude [steady::amplitude $steady $code]

    # Work out F, QL and Ps at the resonance
    # F, Ps and QL all refer to Rm plus the loss that the package adds. The
    # core's own loss can't be told from its negative resistance in a
    # small-signal run, so it enters F with the core's noise.
    set network [network $code $vdd $temp $motional]
    set kelvin [leeson::kelvin $temp]
    set rm [dict get $motional rm]
    set added [dict get $network rpass]
    set rloss [expr {$rm + $added}]
    set factor [leeson::noise_factor [dict get $network density] $rm $rloss $kelvin]
    set loaded [leeson::loaded_q [dict get $motional q] $rm $added]
    set power [leeson::signal_power $amplitude [dict get $network transfer] $rloss]
    set carrier [dict get $network carrier]

    # Leave the flicker corner out, because 1/f noise at the DC operating
    # point does not tell how much of it the core turns into phase noise.
    set level [leeson::phase_noise $factor $power $loaded $carrier $offset $kelvin]

    # Weight the core's noise by its conductance over the steady cycle
    set weights [cycle_weights $code $vdd $temp $amplitude]
    set cycle_density [leeson::weighted_density [dict get $network noise] $weights]
    set cycle_factor [leeson::noise_factor $cycle_density $rm $rloss $kelvin]
    set cycle_level [leeson::phase_noise $cycle_factor $power $loaded $carrier $offset $kelvin]

    puts [format "circuit at the resonance: %.1f fF and %.3f mS across XP and XN, %.3f ohm in series with the motional branch" \
        [expr {[dict get $network cload] * 1e15}] [expr {[dict get $network gload] * 1e3}] [dict get $network rext]]
    puts [format "amplitude_mv = %.2f" [expr {$amplitude * 1e3}]]
    puts [format "carrier_ghz = %.4f" [expr {$carrier / 1e9}]]
    puts [format "motional_ma = %.3f" [expr {$amplitude / [dict get $network transfer] * 1e3}]]
    puts [format "added_loss_ohm = %.3f" $added]
    puts [format "open_noise_nv = %.4f" [expr {sqrt([dict get $network density]) * 1e9}]]
    puts [format "noise_factor = %.3f" $factor]
    puts [format "noise_factor_db = %.2f" [expr {10 * log10($factor)}]]
    puts [format "loaded_q = %.1f" $loaded]
    puts [format "signal_power_uw = %.3f" [expr {$power * 1e6}]]
    puts [format "offset_mhz = %.3f" [expr {$offset / 1e6}]]
    puts [format "cycle_noise_factor_db = %.2f" [expr {10 * log10($cycle_factor)}]]
    puts "pn: both figures are Leeson estimates from ngspice .noise, flicker corner left out, because ngspice has no periodic noise analysis"
    puts "pn: l_1mhz_rest_dbc takes every device at the DC operating point and bounds the estimate from above"
    puts [format "l_1mhz_rest_dbc = %.2f" $level]
    puts "pn: l_1mhz_dbc weights the core's noise by its conductance over the steady cycle"
    puts [format "l_1mhz_dbc = %.2f" $cycle_level]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pn::main} message]} {
        puts stderr "pn: $message"
        exit 1
    }
}
