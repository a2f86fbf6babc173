# Cultrim steady-amplitude runs

namespace eval steady {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period [expr {1.0 / 2.4e9}]
    variable cycles 300
    # Motional preset current per volt of differential amplitude, from the
    # drawn core's trim runs (11.2e-3 to 11.4e-3 A/V over the corners, 20 to
    # 40 ns after the preset). A preset that starts the carrier a few percent
    # off leaves a drift with the resonator's 200 ns time constant in the record.
    variable preset_per_volt 11.25e-3
    # The package modes ring, and the bias nodes settle, for the first 20 ns
    # after the preset, so the record starts there.
    variable skip 20e-9
    # The sink gate of the DAC settles over a few hundred ns once the carrier
    # runs, and a record that drifts with it can leave a fit undecided. Such a
    # run is repeated with this lead before the same length of record.
    variable slow_lead 150e-9
    # First presets, from the amplitude per tail unit above an offset in units
    # at 27 C and 1.2 V for each process, on the line through codes 0 and 15
    # of the drawn core's trim runs. A preset more than about 4% off leaves
    # over 2% of its error at the end of the record, which costs a repeated
    # run.
    variable base_units 9
    variable first_drive {tt {0.0270 4.6} ss {0.0228 4.5} ff {0.0348 3.8}}
    variable count 0
    # Name stem of the transient decks, so that runs side by side in one
    # folder keep apart
    variable prefix tran
    # BOOST pin of the next decks, low but in the boost state's AC run
    variable boost 0
    # EN pin of the next decks, high unless a bench gives a waveform
    variable en {}
    # Top cell of the next decks, and files to include before it
    variable top cultrim
    variable includes {}
}
source [file join $steady::root meas envelope.tcl]

# First preset of a code, from the process's amplitude per tail unit
proc steady::guess {code} {
    variable base_units
    variable first_drive
    set process $::env(SIGNOFF_PROCESS)
    if {![dict exists $first_drive $process]} {
        error "no first preset for process $process"
    }
    lassign [dict get $first_drive $process] volts_per_unit idle_units
    return [expr {$volts_per_unit * ($base_units + $code - $idle_units)}]
}

# Copy the corner's header, with this run's supply and temperature
proc steady::header {vdd temp} {
    set f [open $::env(SIGNOFF_HEADER)]
    set lines {}
    foreach line [split [read $f] \n] {
        if {[regexp -nocase {^\s*\.temp\M} $line] || [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            continue
        }
        lappend lines $line
    }
    close $f
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

# Level of each code bit
proc steady::bits {code vdd} {
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1 ? $vdd : 0}]
    }
    return $bits
}

# Write one deck of the whole circuit on the packaged resonator. A schedule
# of times and codes steps the code drivers from the first code, each edge
# 100 ps long.
proc steady::deck {name code vdd temp body {resonator full} {preset 0} {schedule {}}} {
    variable root
    set bits [bits $code $vdd]
    if {[llength $schedule]} {
        set levels $bits
        set bits {}
        foreach level $levels {
            lappend bits "pwl(0 $level"
        }
        foreach {time next} $schedule {
            set edge [expr {$time + 100e-12}]
            set levels_next [bits $next $vdd]
            set bits [lmap wave $bits before $levels after $levels_next {
                format "%s %.6g %s %.6g %s" $wave $time $before $edge $after
            }]
            set levels $levels_next
        }
        set bits [lmap wave $bits {string cat $wave ")"}]
    }
    set path [file join $::env(SIGNOFF_DIR) $name.sp]
    set f [open $path w]
    puts $f "Cultrim steady run, code $code, $vdd V, $temp C"
    puts $f [header $vdd $temp]
    puts $f ".include $::env(SIGNOFF_NETLIST)"
    foreach part {cells/cultrim.spice bench/resonator.spice bench/divider.spice} {
        puts $f ".include [file join $root $part]"
    }
    foreach part $steady::includes {
        puts $f ".include $part"
    }
    puts $f "VDD vdd 0 $vdd"
    puts $f "VDDB vddb 0 $vdd"
    puts $f "Iref vddb iref 10u"
    puts $f "Cref vddb iref 50f"
    foreach bit {0 1 2 3} level $bits {
        puts $f "Vcode$bit drv$bit 0 $level"
        puts $f "Rcode$bit drv$bit code$bit 1k"
    }
    puts $f "Vtest drvt 0 $vdd"
    puts $f "Rtest drvt test 1k"
    puts $f "Ven drve 0 [expr {$steady::en eq {} ? $vdd : $steady::en}]"
    puts $f "Ren drve en 1k"
    puts $f "Vboost drvb 0 [expr {$steady::boost ? $vdd : 0}]"
    puts $f "Rboost drvb boost 1k"
    puts $f "Xtop vdd 0 xp xn iref code0 code1 code2 code3 test atd atr outp outn en boost $steady::top"
    foreach pin {atd atr} {
        puts $f "Rt$pin $pin 0 10meg"
        puts $f "Ct$pin $pin 0 5p"
    }
    puts $f "Xdiv outp outn vddb 0 div_input"
    puts $f "Xpkg bp bn xp xn 0 cultrim_package"
    if {$resonator eq "full"} {
        puts $f "Xbaw bp bn cultrim_bvd ipre=[expr {$preset * $steady::preset_per_volt}]"
    } else {
        puts $f "Xc0 bp bn cultrim_bvd_static"
        puts $f "Iac bn bp dc 0 ac 1"
    }
    puts $f ".control"
    puts $f "set num_threads=1"
    puts $f $body
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $path
}

# Write a copy of the top under another name, with each substitution made
# exactly once and the extra lines added before its end, for a bench that
# probes or loads the top. The decks then take it as their top.
proc steady::variant {name substitutions extra} {
    variable root
    set source [file join $root cells cultrim.spice]
    set f [open $source]
    set text [read $f]
    close $f
    set found [regsub -line {^\.subckt cultrim } $text ".subckt $name " text]
    incr found [regsub -line {^\.ends cultrim$} $text "[join $extra \n]\n.ends $name" text]
    foreach {pattern replacement} $substitutions {
        incr found [regsub -line $pattern $text $replacement text]
    }
    set wanted [expr {2 + [llength $substitutions] / 2}]
    if {$found != $wanted} {
        error "the top in $source gave $found of the $wanted lines that its $name copy changes"
    }
    set target [file join $::env(SIGNOFF_DIR) $name.spice]
    set f [open $target w]
    puts $f "* Written by the bench from cells/cultrim.spice"
    puts -nonewline $f $text
    close $f
    set steady::includes [list $target]
    set steady::top $name
    return $target
}

# Run ngspice on a deck and fail on any error it reports
proc steady::simulate {path} {
    return [lindex [simulate_together [list $path]] 0]
}

# Run ngspice on several decks at once, one process each, and return their logs
proc steady::simulate_together {paths} {
    # Open each pipeline for writing, because Tcl can't read one whose output
    # goes to a file. Closing it then waits for its ngspice.
    set runs {}
    foreach path $paths {
        set log [file rootname $path].log
        lappend runs $path $log [open |[list ngspice -b $path > $log 2>@1] w]
    }
    set failures {}
    foreach {path log channel} $runs {
        if {[catch {close $channel} message]} {
            lappend failures "ngspice failed on [file tail $path]: $message"
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    set texts {}
    foreach {path log channel} $runs {
        set f [open $log]
        set text [read $f]
        close $f
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error|timestep too small|interrupted|aborted} $line]} {
                error "ngspice reported in [file tail $log]: $line"
            }
        }
        lappend texts $text
    }
    return $texts
}

# Take one printed value from a log, failing when it is missing
proc steady::value {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> number] || ![string is double -strict $number]} {
        error "no value for $name in the simulation log"
    }
    return $number
}

# Small-signal Rneg seen by the motional branch, over Rm
proc steady::rneg_ratio {code vdd temp} {
    variable count
    set name ac[incr count]
    set body [join {
        "op"
        "ac lin 3 2.39g 2.41g"
        "let zr = real(v(bp) - v(bn))"
        "meas ac rneg find zr at=2.4g"
        "echo \"rneg = $&rneg\""
    } \n]
    set text [simulate [deck $name $code $vdd $temp $body static]]
    return [expr {-[value $text rneg] / 1.40}]
}

# One 300-cycle transient, preset at the given amplitude
proc steady::transient {code vdd temp preset {lead {}}} {
    variable count
    variable period
    variable cycles
    variable prefix
    set name $prefix[incr count]
    if {$lead eq {}} {
        set lead $steady::skip
    }
    set stop [expr {$lead + $cycles * $period - $steady::skip}]
    set from [expr {$stop - 20 * $period}]
    set dir $::env(SIGNOFF_DIR)
    set body [join [list \
        "save xp xn atd atr vdd#branch xtop.xcore.sp xtop.xcore.sn xtop.tail" \
        "tran 2p $stop $lead 8p" \
        "wrdata [file join $dir $name.amp] v(xp)-v(xn)" \
        "wrdata [file join $dir $name.reading] 2*(v(atr)-v(atd))" \
        "meas tran atr avg v(atr) from=$from to=$stop" \
        "meas tran ivdd avg i(vdd) from=$from to=$stop" \
        "let pairp = v(xtop.xcore.sp) - v(xtop.tail)" \
        "let pairn = v(xtop.xcore.sn) - v(xtop.tail)" \
        "meas tran vdsp min pairp from=$from to=$stop" \
        "meas tran vdsn min pairn from=$from to=$stop" \
        "echo \"atr = \$&atr\"" \
        "echo \"ivdd = \$&ivdd\"" \
        "echo \"vds = \$&vdsp \$&vdsn\""] \n]
    set text [simulate [deck $name $code $vdd $temp $body full $preset]]
    if {![regexp -line {^vds = (\S+) (\S+)\s*$} $text -> vdsp vdsn]
        || ![string is double -strict $vdsp] || ![string is double -strict $vdsn]} {
        error "no pair drain-source voltage in the simulation log"
    }
    set result [dict create atr [value $text atr] power_mw [expr {-[value $text ivdd] * $vdd * 1e3}] \
        pair_vds_min_mv [expr {min($vdsp, $vdsn) * 1e3}]]
    set path [datafile $dir $name.amp]
    if {[catch {envelope::amplitude $path} amplitude]} {
        dict set result undecided amplitude $amplitude
        if {[catch {envelope::standing $path} last]} {
            set last 0.0
        }
        dict set result last $last
    } else {
        dict set result amplitude $amplitude
    }

    # Carrier frequency from the zero crossings of the record's second half
    # A dying carrier has no regular crossings, and then no frequency.
    lassign [envelope::load $path 0 1] times values
    set half [expr {[llength $times] / 2}]
    if {![catch {envelope::cycles [lrange $times $half end] [lrange $values $half end]} carrier]} {
        dict set result frequency [lindex $carrier 2]
    }

    # The reading follows the envelope through a 13 ns hold. A reading that
    # drifts too little to fix its own tau is fitted with the envelope's, and
    # one whose envelope stands still stands at its last 20 windows.
    set path [datafile $dir $name.reading]
    set window [expr {4 * $period}]
    if {![catch {envelope::level $path $window} reading]} {
        dict set result reading $reading
    } elseif {![dict exists $result amplitude]} {
        dict set result undecided reading $reading
    } elseif {[dict get $result amplitude settled]} {
        set level [envelope::standing $path $window]
        dict set result reading [dict create asymptote $level repeat 0 settled 2]
    } elseif {![catch {envelope::follow $path $window [dict get $result amplitude tau]} followed]} {
        dict set result reading $followed
    } else {
        dict set result undecided reading $reading
    }
    return $result
}

# Find a file that wrdata wrote
proc steady::datafile {dir name} {
    foreach path [list [file join $dir $name] [file join $dir $name.data]] {
        if {[file exists $path]} {
            return $path
        }
    }
    error "ngspice wrote no $name"
}

# Steady amplitude and reading, repeated once when a needed fit is undecided
# or its asymptote lies more than 2% from the last 20 cycles. The repeat is
# preset at the asymptote, or at the last 20 cycles where there is none, and
# an undecided fit gets the slow lead. A fit that is still undecided leaves
# its figure out of the result.
proc steady::run {code vdd temp preset {needs {amplitude reading}}} {
    set result [transient $code $vdd $temp $preset]
    set runs 1
    set due 0
    set lead {}
    foreach key $needs {
        if {![dict exists $result $key]} {
            set due 1
            set lead $steady::slow_lead
        } elseif {[dict get $result $key repeat]} {
            set due 1
        }
    }
    if {$due} {
        if {[dict exists $result amplitude]} {
            set preset [dict get $result amplitude asymptote]
        } else {
            set preset [dict get $result last]
        }
        set result [transient $code $vdd $temp $preset $lead]
        set runs 2
    }
    set summary [dict create atr [dict get $result atr] power_mw [dict get $result power_mw] \
        pair_vds_min_mv [dict get $result pair_vds_min_mv] runs $runs]
    set words [format "code %2d at %.2f V and %g C:" $code $vdd $temp]
    if {[dict exists $result frequency]} {
        dict set summary frequency [dict get $result frequency]
        append words [format " %.4f MHz," [expr {[dict get $result frequency] / 1e6}]]
    }
    if {[dict exists $result amplitude]} {
        set amplitude [dict get $result amplitude asymptote]
        dict set summary amplitude $amplitude
        append words [format " amplitude %.1f mV," [expr {$amplitude * 1e3}]]
    }
    if {[dict exists $result reading]} {
        set reading [dict get $result reading asymptote]
        dict set summary atd [expr {[dict get $result atr] - $reading / 2.0}]
        append words [format " reading %.1f mV," [expr {$reading * 1e3}]]
    }
    if {[dict exists $result undecided]} {
        dict for {key message} [dict get $result undecided] {
            append words " $key undecided ($message),"
        }
    }
    puts "$words $runs run(s)"
    return $summary
}

# Amplitude of a steady run, failing where its fit was undecided
proc steady::amplitude {result code} {
    if {![dict exists $result amplitude]} {
        error "code $code has no decided amplitude"
    }
    return [dict get $result amplitude]
}

# Describing-function deck at one code, with the supply and temperature given
# The deck is benches/df.sp itself, so its code line is changed and its
# relative includes are made absolute.
proc steady::describe {code vdd temp} {
    variable root
    variable count
    set handle [open [file join $root benches df.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set body {}
    set found 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.param\s+code\s*=\s*\S+\s*$} $line]} {
            set line ".param code=$code"
            incr found
        }
        regsub {^\.include\s+\.\./} $line ".include $root/" line
        lappend body $line
    }
    if {$found != 1} {
        error "benches/df.sp has $found code lines, expected one"
    }
    set path [file join $::env(SIGNOFF_DIR) df[incr count].sp]
    set handle [open $path w]
    puts $handle "Cultrim describing function, code $code, $vdd V, $temp C"
    puts $handle [header $vdd $temp]
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    puts $handle [join $body \n]
    close $handle
    set text [simulate $path]
    set result [dict create]
    foreach name {log_slope_400 gm_ratio_280 gm_ratio_400 gm_ratio_520 coupling boost_factor} {
        dict set result $name [value $text $name]
    }
    return $result
}

# Command line for the trim and code-step benches: run, rneg or df, then
# code, supply, temperature, a preset in volts or "guess", and for run a deck
# name and the fits that it needs
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign $argv command code vdd temp preset prefix needs
        if {$preset eq "guess"} {
            set preset [steady::guess $code]
        }
        if {$prefix ne {}} {
            set steady::prefix $prefix
        }
        if {$needs eq {}} {
            set needs {amplitude reading}
        }
        switch -- $command {
            run {
                dict for {key value} [steady::run $code $vdd $temp $preset $needs] {
                    puts "result $key $value"
                }
            }
            rneg {
                puts "result rneg_ratio [steady::rneg_ratio $code $vdd $temp]"
            }
            df {
                dict for {key value} [steady::describe $code $vdd $temp] {
                    puts "result $key $value"
                }
            }
            default {
                error "usage: steady.tcl run|rneg|df CODE VDD TEMP ?PRESET? ?PREFIX? ?NEEDS?"
            }
        }
    } message]} {
        puts stderr "steady: $message"
        exit 1
    }
}
