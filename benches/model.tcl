# Cultrim model bench

source [file join [file dirname [info script]] steady.tcl]
source [file join $steady::root meas model_fit.tcl]
source [file join $steady::root meas startup.tcl]

namespace eval model {
    variable pi 3.14159265358979
    variable carrier 2.4e9
    # The describing-function drive moves to the model's own amplitude until
    # the two agree within 5%, because a tanh fitted at one amplitude is too
    # soft or too hard at another. The first move goes halfway in log, which
    # damps the swing of a code that barely starts.
    variable agreement 0.05
    variable moves 4
    # the core's gate resistors to VDD, 110 kohm a side
    variable rbias 110e3
    variable trim_vdd 1.2
    variable trim_temp 27
    # motional preset of every model run, in volts of carrier
    variable rest 1e-3
    # A model run lasts 3 us, and 10 us where a weak code has not settled by then
    variable stops {3e-6 10e-6}
    variable count 0
    variable prefix run
    variable script [file normalize [info script]]
    variable source [file join $steady::root model cultrim.va]
    variable compiled [file join $steady::root build model cultrim.osdi]
}

# Write a deck at a supply and temperature and run it
proc model::simulate {name vdd temp body} {
    set path [file join $::env(SIGNOFF_DIR) $name.sp]
    set handle [open $path w]
    puts $handle "Cultrim model bench, $name, $vdd V, $temp C"
    puts $handle [steady::header $vdd $temp]
    puts $handle $body
    puts $handle ".end"
    close $handle
    return [steady::simulate $path]
}

# Admittance and describing function of the whole circuit across XP and XN
# The detector and the buffer hang on the tank too, so they are driven with
# the core and the DAC.
proc model::core {code vdd temp level} {
    variable carrier
    variable rbias
    variable count
    set period [expr {1.0 / $carrier}]
    set stop [expr {144 * $period}]
    set from [expr {$stop - 40 * $period}]
    set lines [list ".include $::env(SIGNOFF_NETLIST)"]
    foreach part {cells/cultrim.spice bench/divider.spice} {
        lappend lines ".include [file join $steady::root $part]"
    }
    lappend lines "VDD vdd 0 $vdd" "VDDB vddb 0 $vdd" "Iref vddb iref 10u" "Cref vddb iref 50f"
    foreach bit {0 1 2 3} level_bit [steady::bits $code $vdd] {
        lappend lines "Vcode$bit drv$bit 0 $level_bit" "Rcode$bit drv$bit code$bit 1k"
    }
    lappend lines "Vtest drvt 0 $vdd" "Rtest drvt test 1k"
    lappend lines "Ven drve 0 $vdd" "Ren drve en 1k" "Rboost 0 boost 1k"
    lappend lines "Vxp xp vddb dc 0 ac 0.5 sin(0 [expr {$level / 2}] $carrier)"
    lappend lines "Vxn xn vddb dc 0 ac 0.5 180 sin(0 [expr {-$level / 2}] $carrier)"
    lappend lines "Xtop vdd 0 xp xn iref code0 code1 code2 code3 test atd atr outp outn en boost cultrim"
    lappend lines "Xdiv outp outn vddb 0 div_input"
    foreach pin {atd atr} {
        lappend lines "Rt$pin $pin 0 10meg" "Ct$pin $pin 0 5p"
    }

    # Admittance at the operating point, then the in-phase current at the level
    # The sources' currents flow out of the circuit, so their sign is turned.
    lappend lines ".control" "set num_threads=1" "save vxp#branch vxn#branch" \
        "op" "ac lin 1 $carrier $carrier" \
        "let y = (i(vxn) - i(vxp)) / 2" \
        "let yre = real(y)" "let yim = imag(y)" \
        "echo \"yre = \$&yre\"" "echo \"yim = \$&yim\"" \
        "tran 2p $stop 0 8p" \
        "let drive = (i(vxn) - i(vxp)) / 2 * sin(2 * 3.14159265358979 * $carrier * time)" \
        "let inphase = 1e30" \
        "meas tran inphase integ drive from=$from to=$stop" \
        "let reached = time\[length(time) - 1\]" \
        "echo \"inphase = \$&inphase\"" "echo \"reached = \$&reached\"" ".endc"
    variable prefix
    set text [simulate $prefix-core[incr count] $vdd $temp [join $lines \n]]

    # Check the run and turn currents into conductances
    set reached [steady::value $text reached]
    set inphase [steady::value $text inphase]
    if {$reached < $stop * (1 - 1e-6) || abs($inphase) > 1e20} {
        error "describing-function run at code $code ended at $reached s with no in-phase current"
    }
    # A core with no negative conductance at rest can't start at this code,
    # and one with no negative in-phase current at the drive can't reach it
    set yre [steady::value $text yre]
    if {$yre >= 0} {
        return [dict create dead $yre]
    }
    if {$inphase >= 0} {
        return [dict create overdriven $inphase]
    }
    if {[catch {fit::core $yre [steady::value $text yim] $inphase \
            [expr {$stop - $from}] $level $carrier [expr {1.0 / (2 * $rbias)}]} core]} {
        error "code $code at $vdd V and $temp C: $core"
    }
    return $core
}

# Core parameters taken at the model's own amplitude, and the model's run
proc model::settle {code vdd temp detector drive} {
    variable agreement
    variable moves
    set tried {}
    for {set move 0} {$move <= $moves} {incr move} {
        set core [core $code $vdd $temp $drive]
        if {[dict exists $core dead]} {
            puts [format "model code %2d: the core's conductance at rest is %+.3f mS, so it reads at rest" \
                $code [expr {[dict get $core dead] * 1e3}]]
            set vatr [dict get $detector vatr]
            set voff [dict get $detector voff]
            return [list $core [dict create started 0 peak 0.0 late $voff \
                pin_atd [expr {$vatr - $voff / 2}] pin_atr $vatr]]
        }
        if {[dict exists $core overdriven]} {
            puts [format "model code %2d: no negative in-phase current at %.1f mV, so the drive is halved" \
                $code [expr {$drive * 1e3}]]
            set drive [expr {$drive / 2}]
            set tried {}
            continue
        }
        set result [steady_run $core $detector $vdd $temp]
        set amplitude [dict get $result peak]
        puts [format "model code %2d: drive %.1f mV, G0 %.3f mS, Ilim %.1f uA, Cin %.1f fF, carrier %.1f mV, reading %.1f mV" \
            $code [expr {$drive * 1e3}] [expr {[dict get $core g0] * 1e3}] [expr {[dict get $core ilim] * 1e6}] \
            [expr {[dict get $core cin] * 1e15}] [expr {$amplitude * 1e3}] [expr {[dict get $result late] * 1e3}]]

        # The small-signal G0 alone decides whether a code starts
        if {![dict get $result started]} {
            puts "model code $code does not start, so it reads at rest"
            return [list $core $result]
        }
        if {abs($amplitude - $drive) <= $agreement * $drive} {
            return [list $core $result]
        }

        # Move halfway in log, then by the secant through the last two drives
        set miss [expr {log($amplitude / $drive)}]
        set next [expr {log($drive) + $miss / 2}]
        if {[llength $tried]} {
            lassign $tried last_log last_miss
            if {$miss != $last_miss} {
                set secant [expr {log($drive) - $miss * (log($drive) - $last_log) / ($miss - $last_miss)}]
                set next [expr {min(max($secant, log($drive) - abs($miss)), log($drive) + abs($miss))}]
            }
        }
        set tried [list [expr {log($drive)}] $miss]
        set drive [expr {exp($next)}]
    }
    error "the model's amplitude at code $code does not settle on its describing-function drive"
}

# Detector readings at rest and at three amplitudes, then a step down
# The drive is benches/det.sp's, through 1 kohm and the pads' 80 fF.
proc model::detector {vdd temp} {
    variable carrier
    variable count
    set span 60e-9
    set levels {0 0.28 0.40 0.52 0.40}
    set points {}
    set time 0.0
    foreach value $levels {
        lappend points [format %.6g $time] $value [format %.6g [expr {$time + $span - 1e-9}]] $value
        set time [expr {$time + $span}]
    }
    set stop $time
    set gain [expr {sqrt(1 + pow(2 * 3.14159265 * $carrier * 1e3 * 95e-15, 2))}]
    set lines [list ".include $::env(SIGNOFF_NETLIST)" \
        "VDD vdd 0 $vdd" "VMEAS vdd vddd 0" \
        "IBP vbp 0 10u" "XMBP vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1" \
        "IBN vdd vbn 10u" "XMBN vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1" \
        "VENV env 0 pwl([join $points { }])" \
        "BSP sp 0 V = v(vdd) + 0.5 * $gain * v(env) * sin(2 * 3.14159265 * $carrier * time)" \
        "BSN sn 0 V = v(vdd) - 0.5 * $gain * v(env) * sin(2 * 3.14159265 * $carrier * time)" \
        "RSP sp xp 1k" "RSN sn xn 1k" "CPP xp 0 80f" "CPN xn 0 80f" \
        "VTEST tests 0 $vdd" "RTEST tests test 1k" \
        "XDET vddd 0 xp xn test atd atr vbn vbp holdout repout cultrim_det" \
        "RLD atd 0 10meg" "CLD atd 0 5p" "RLR atr 0 10meg" "CLR atr 0 5p" \
        ".control" "set num_threads=1" "save xp xn atd atr" \
        "tran 5p $stop 0 5p" \
        "let vdiff = v(xp) - v(xn)" "let vread = 2 * (v(atr) - v(atd))" \
        "let reached = time\[length(time) - 1\]" "echo \"reached = \$&reached\""]
    foreach value $levels index {0 1 2 3 4} {
        set to [expr {($index + 1) * $span - 1.5e-9}]
        set from [expr {$to - 20e-9}]
        foreach {name what vector} {high max vdiff low min vdiff reading avg vread atd avg v(atd) atr avg v(atr)} {
            lappend lines "let $name$index = 1e30" \
                "meas tran $name$index $what $vector from=$from to=$to" \
                "echo \"$name$index = \$&$name$index\""
        }
    }

    # Time the hold from the step down to 0.4 V, where ATD rises slowly
    set step [expr {4 * $span}]
    lappend lines "let t63 = 1e30" "let mark = atd3 + 0.632 * (atd4 - atd3)" \
        "meas tran t63 when v(atd)=mark cross=1 td=$step" \
        "echo \"t63 = \$&t63\"" ".endc"
    set text [simulate detector[incr count] $vdd $temp [join $lines \n]]
    if {[steady::value $text reached] < $stop * (1 - 1e-6)} {
        error "detector run ended early"
    }

    # True amplitude and reading of each level
    set amplitudes {}
    set readings {}
    foreach index {0 1 2 3} {
        foreach name {high low reading atd atr} {
            set $name [steady::value $text $name$index]
            if {abs([set $name]) > 1e20} {
                error "detector run gave no $name at level $index"
            }
        }
        lappend amplitudes [expr {$index ? ($high - $low) / 2 : 0.0}]
        lappend readings $reading
    }
    set result [fit::detector $amplitudes $readings]
    dict set result vatr [steady::value $text atr0]
    set t63 [steady::value $text t63]
    if {$t63 > $stop || $t63 <= $step} {
        error "the hold does not settle after the step down"
    }
    dict set result tau [expr {$t63 - $step + 0.5e-9}]
    foreach amplitude $amplitudes reading $readings {
        puts [format "detector at %.1f mV reads %.1f mV" [expr {$amplitude * 1e3}] [expr {$reading * 1e3}]]
    }
    return $result
}

# Run the model on the packaged resonator from rest and return its figures
# A record is kept only where a figure needs its envelope.
proc model::oscillate {core detector vdd temp stop {record 0}} {
    variable rest
    variable rbias
    variable count
    variable prefix
    set name $prefix-model[incr count]
    set dir $::env(SIGNOFF_DIR)
    set card "cultrim_osc cultrim_model"
    dict for {key value} $core {
        append card " $key=$value"
    }
    foreach key {nut gdet voff tau vatr} {
        append card " $key=[dict get $detector $key]"
    }
    append card " rbias=$rbias"
    set from [expr {$stop - 100e-9}]
    set before [expr {$stop - 200e-9}]
    set lines [list ".include [file join $steady::root bench resonator.spice]" \
        ".model $card" \
        "VDD vdd 0 $vdd" \
        "Nosc xp xn vdd 0 atd atr cultrim_osc" \
        "Rtatd atd 0 10meg" "Ctatd atd 0 5p" "Rtatr atr 0 10meg" "Ctatr atr 0 5p" \
        "Xpkg bp bn xp xn 0 cultrim_package" \
        "Xbaw bp bn cultrim_bvd ipre=[expr {$rest * $steady::preset_per_volt}]" \
        ".control" "set num_threads=1" "save xp xn atd atr" \
        "tran 2p $stop 0 8p" \
        "let carrier = v(xp) - v(xn)" "let reading = 2 * (v(atr) - v(atd))" \
        "let reached = time\[length(time) - 1\]" "echo \"reached = \$&reached\""]
    foreach {label what vector range} [list late avg reading "from=$from to=$stop" \
            early avg reading "from=$before to=$from" pin_atd avg v(atd) "from=$from to=$stop" \
            pin_atr avg v(atr) "from=$from to=$stop" peak max carrier "from=$from to=$stop" \
            peak_before max carrier "from=$before to=$from"] {
        lappend lines "let $label = 1e30" "meas tran $label $what $vector $range" "echo \"$label = \$&$label\""
    }
    if {$record} {
        lappend lines "wrdata [file join $dir $name.carrier] carrier"
    }
    lappend lines ".endc"
    set text [simulate $name $vdd $temp [join $lines \n]]
    if {[steady::value $text reached] < $stop * (1 - 1e-6)} {
        error "model run $name ended early"
    }
    set result [dict create]
    foreach label {late early pin_atd pin_atr peak peak_before} {
        set value [steady::value $text $label]
        if {abs($value) > 1e20} {
            error "model run $name gave no $label"
        }
        dict set result $label $value
    }
    set peak [dict get $result peak]
    set started [expr {$peak >= 10 * $rest}]
    dict set result started $started

    # Settled when the reading, and any carrier, stand still over the last 200 ns
    set settled [expr {abs([dict get $result late] - [dict get $result early]) <= 1e-3
        && (!$started || abs($peak - [dict get $result peak_before]) <= 2e-3 * $peak)}]
    dict set result settled $settled
    if {$record && $settled && [dict get $result started]} {
        lassign [startup::cycles [steady::datafile $dir $name.carrier]] times amplitudes
        lassign [startup::measure $times $amplitudes] final reach
        dict set result final $final
        dict set result startup $reach
        set handle [open [file join $dir startup.model] w]
        puts $handle "# model envelope: time (s), amplitude of v(XP) - v(XN) (V)"
        foreach time $times amplitude $amplitudes {
            puts $handle [format "%.6e %.6e" $time $amplitude]
        }
        close $handle
    }
    if {$record} {
        file delete [steady::datafile $dir $name.carrier]
    }
    return $result
}

# Run the model long enough to settle
# A carrier that has not grown tenfold by the last stop never started, and
# its result says so, because a dead code reads the detector's offset.
proc model::steady_run {core detector vdd temp {record 0}} {
    variable stops
    foreach stop $stops {
        set result [oscillate $core $detector $vdd $temp $stop $record]
        if {[dict get $result settled] && [dict get $result started]} {
            return $result
        }
    }
    if {![dict get $result started] && [dict get $result settled]} {
        return $result
    }
    error [format "the model's carrier still moves after %.3g s (%.4g V, reading %.4g to %.4g V)" \
        $stop [dict get $result peak] [dict get $result early] [dict get $result late]]
}

# One trim read: the core's parameters and the model at a code, at the trim point
proc model::read {code detector} {
    variable trim_vdd
    variable trim_temp
    lassign [settle $code $trim_vdd $trim_temp $detector [steady::guess $code]] core result
    puts [format "%.6f %.6f" [dict get $result pin_atd] [dict get $result pin_atr]]
}

# Check that OpenVAF built the model from its present source
proc model::compiled {} {
    variable source
    variable compiled
    if {[auto_execok openvaf] eq {}} {
        error "OpenVAF is not installed, so the model can't be compiled"
    }
    if {![file exists $compiled] || [file mtime $compiled] < [file mtime $source]} {
        error "$compiled is missing or older than $source (make model)"
    }
}

# Detector parameters at the trim point, then the production trim with the model as the tester
proc model::trim {} {
    variable trim_vdd
    variable trim_temp
    variable script
    compiled
    puts "model at $::env(SIGNOFF_CORNER): trim at $trim_vdd V and $trim_temp C"
    set detector [detector $trim_vdd $trim_temp]
    puts [format "detector: nut %.2f mV, gain %.4f, offset %.1f mV, hold %.2f ns, residual %.2f mV" \
        [expr {[dict get $detector nut] * 1e3}] [dict get $detector gdet] \
        [expr {[dict get $detector voff] * 1e3}] [expr {[dict get $detector tau] * 1e9}] \
        [expr {[dict get $detector residual] * 1e3}]]

    set reader [list tclsh $script read]
    foreach key {nut gdet voff tau vatr} {
        lappend reader [dict get $detector $key]
    }
    set command [list python3 [file join $steady::root trim cultrim_trim.py] --reader [join $reader { }]]
    if {[catch {exec {*}$command 2>@1} text]} {
        error "trim on the model failed: $text"
    }
    puts $text
    if {![regexp -line {^code = (\d+)$} $text -> code]} {
        error "the trim on the model printed no code"
    }
    return [list $code $detector]
}

# Trim on the model, start it from rest, and hold it against the transistors
proc model::main {} {
    set vdd $::env(SIGNOFF_VDD)
    set temp $::env(SIGNOFF_TEMP)
    lassign [trim] code detector

    # Start-up at the run's own supply and temperature
    lassign [settle $code $vdd $temp $detector 0.4] core
    if {[dict exists $core dead]} {
        error "the model does not start at code $code, $vdd V and $temp C: the core has no negative conductance"
    }
    set result [steady_run $core $detector $vdd $temp 1]
    if {![dict get $result started]} {
        error "the model does not start at code $code, $vdd V and $temp C"
    }
    set final [dict get $result final]
    puts [format "model at code %d, %.2f V and %g C: G0 %.3f mS, Ilim %.1f uA, Cin %.1f fF" \
        $code $vdd $temp [expr {[dict get $core g0] * 1e3}] [expr {[dict get $core ilim] * 1e6}] \
        [expr {[dict get $core cin] * 1e15}]]
    puts [format "model_mv = %.2f" [expr {$final * 1e3}]]
    puts [format "startup_us = %.4f" [expr {[dict get $result startup] * 1e6}]]

    # One transistor run at the same code and conditions
    set transistors [steady::run $code $vdd $temp $final {amplitude}]
    set amplitude [steady::amplitude $transistors $code]
    puts [format "transistor_mv = %.2f" [expr {$amplitude * 1e3}]]
    puts [format "amp_err_pct = %.2f" [expr {abs($final - $amplitude) / $amplitude * 100}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "read"} {
            lassign $argv - nut gdet voff tau vatr code
            set model::prefix read$code
            model::read $code [dict create nut $nut gdet $gdet voff $voff tau $tau vatr $vatr]
        } elseif {[lindex $argv 0] eq "trim"} {
            model::trim
        } else {
            model::main
        }
    } message]} {
        puts stderr "model: $message"
        exit 1
    }
}
