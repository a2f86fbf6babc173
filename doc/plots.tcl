# Cultrim datasheet plot generator

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas startup.tcl]

namespace eval plots {
    variable corners {tt ss_cold ff_hot}
    variable codes 16
    variable target_mv 400
    variable rneg_limit 3
    variable band 0.10
    variable limit_bytes 100000
    variable colors {tt "#1f5fa8" ss_cold "#2a8a3a" ff_hot "#c0392b"}
    variable terminal {pngcairo noenhanced size 640,400 font "sans,9"}
    variable work [file join $root build plots]
    variable target [file join $root doc]
}

# Read a whole input file
proc plots::slurp {path} {
    if {![file isfile $path]} {
        error "missing input $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    puts "plots: read $path"
    return $text
}

# Tcl reads 010 as octal and accepts nan, so each field is matched as a decimal first.
proc plots::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    scan $text %g value
    if {![envelope::finite $value]} {
        error "$where: '$text' is out of range"
    }
    return $value
}

# Amplitude (mV) and Rneg ratio of every code from a steps log
proc plots::steps_log {text where corner} {
    variable codes
    if {![regexp -line {^steps at (\S+):} $text -> named]} {
        error "$where: no 'steps at CORNER:' line"
    }
    if {$named ne $corner} {
        error "$where: the log is of corner $named, expected $corner"
    }

    # Collect every named line, refusing repeats and garbled values
    set found {amp {} rneg {}}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*amp_code} $line]} {
            set key amp
            set pattern {^\s*amp_code(\d+)_mv\s*=\s*(\S+)\s*$}
        } elseif {[regexp {^\s*rneg_ratio_code} $line]} {
            set key rneg
            set pattern {^\s*rneg_ratio_code(\d+)\s*=\s*(\S+)\s*$}
        } else {
            continue
        }
        if {![regexp $pattern $line -> code field]} {
            error "$where:$number: unreadable line '$line'"
        }
        scan $code %d code
        if {$code >= $codes} {
            error "$where:$number: code $code is outside 0 to [expr {$codes - 1}]"
        }
        if {[dict exists $found $key $code]} {
            error "$where:$number: code $code is given twice"
        }
        dict set found $key $code [number $field $where:$number]
    }

    # Order by code, with every code present
    set result {}
    foreach key {amp rneg} {
        set values {}
        for {set code 0} {$code < $codes} {incr code} {
            if {![dict exists $found $key $code]} {
                set name [expr {$key eq "amp" ? "amp_code${code}_mv" : "rneg_ratio_code$code"}]
                error "$where: no $name line"
            }
            lappend values [dict get $found $key $code]
        }
        dict set result $key $values
    }
    foreach amplitude [dict get $result amp] {
        if {$amplitude < 0} {
            error "$where: negative amplitude $amplitude mV"
        }
    }
    return $result
}

# True amplitude and reading (mV) of the six detector settings, each set by amplitude
# The first three lines are without the second harmonic, the last three with it.
proc plots::det_log {text where} {
    if {[regexp -line {^measurement failed.*$} $text failure]} {
        error "$where: the bench reports '$failure'"
    }
    set pattern {^true amplitude (\S+) V, reading (\S+) V, peaks deepened by (\S+) and (\S+) V\s*$}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "true amplitude*" $line]} {
            continue
        }
        if {![regexp $pattern $line -> amplitude reading deep_p deep_n]} {
            error "$where:$number: unreadable line '$line'"
        }
        set row {}
        foreach field [list $amplitude $reading $deep_p $deep_n] {
            lappend row [expr {[number $field $where:$number] * 1e3}]
        }
        if {[lindex $row 0] <= 0 || [lindex $row 1] <= 0} {
            error "$where:$number: amplitude and reading must be positive"
        }
        lappend rows $row
    }
    if {[llength $rows] != 6} {
        error "$where: [llength $rows] 'true amplitude' lines, expected 6"
    }

    # Check the order by the depth that the harmonic adds to the negative peaks
    set plain [lsort -real -index 0 [lrange $rows 0 2]]
    set harmonic [lsort -real -index 0 [lrange $rows 3 5]]
    set deepest 0.0
    foreach row $plain {
        set deepest [expr {max($deepest, abs([lindex $row 2]), abs([lindex $row 3]))}]
    }
    foreach row $harmonic {
        if {min([lindex $row 2], [lindex $row 3]) <= $deepest} {
            error "$where: the last three settings are not deepened more than the first three"
        }
    }
    return [dict create plain [lmap row $plain {lrange $row 0 1}] \
        harmonic [lmap row $harmonic {lrange $row 0 1}]]
}

# Times (s) and amplitudes (V) of an envelope file
proc plots::envelope_file {text where} {
    set times {}
    set amplitudes {}
    set number 0
    set header 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {!$header} {
            if {![string match "#*" [string trimleft $line]]} {
                error "$where:$number: expected a '#' comment line first"
            }
            set header 1
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$where:$number: [llength $fields] fields, expected time and amplitude"
        }
        lassign $fields time amplitude
        set time [number $time $where:$number]
        set amplitude [number $amplitude $where:$number]
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$where:$number: time $time does not increase"
        }
        lappend times $time
        lappend amplitudes $amplitude
    }
    if {!$header || ![llength $times]} {
        error "$where: no envelope"
    }
    return [list $times $amplitudes]
}

# Final amplitude (mV) and time to 90% of it (us), as the model bench measures them
proc plots::reach {envelope where} {
    lassign $envelope times amplitudes
    if {[catch {startup::measure $times $amplitudes} result]} {
        error "$where: $result"
    }
    lassign $result final time
    return [list [expr {$final * 1e3}] [expr {$time * 1e6}]]
}

# Rows of a gnuplot data block
proc plots::block {name header rows} {
    set lines [list "\$$name << EOD" "# $header"]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.6g $value}] " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

# One row for each code, with a column for each corner
proc plots::code_rows {table key} {
    variable corners
    variable codes
    set rows {}
    for {set code 0} {$code < $codes} {incr code} {
        set row [list $code]
        foreach corner $corners {
            lappend row [lindex [dict get $table $corner $key] $code]
        }
        lappend rows $row
    }
    return $rows
}

# Plot command over several lines
proc plots::plot {series} {
    return "plot [join $series ", \\\n    "]"
}

# Common header of every command file
proc plots::preamble {name title source} {
    variable terminal
    return [join [list \
        "# Generated by doc/plots.tcl from $source" \
        "set terminal $terminal" \
        "set output '$name.png'" \
        "set title \"$title\"" \
        "set grid lc rgb '#d8d8d8'" \
        "set key box opaque"] \n]
}

# One curve a corner against code, with a dashed reference line
proc plots::code_script {name title key unit ylabel settings table reference reference_title source} {
    variable corners
    variable colors
    set lines [list [preamble $name $title $source]]
    lappend lines [block $key "code [join $corners { }] ($unit)" [code_rows $table $key]]
    lappend lines "set xlabel 'CODE'" "set ylabel '$ylabel'" \
        "set xrange \[-0.5:15.5\]" "set xtics 1" {*}$settings "set key top left"
    set series {}
    set column 2
    foreach corner $corners {
        lappend series "\$$key using 1:$column with linespoints pt 7 ps 0.8 lc rgb '[dict get $colors $corner]' title '$corner'"
        incr column
    }
    lappend series "$reference with lines dt 2 lw 1.5 lc rgb 'black' title '$reference_title'"
    lappend lines [plot $series] "unset output"
    return [join $lines \n]
}

# Steady amplitude against code
proc plots::amplitude_script {table source} {
    variable target_mv
    return [code_script plot_amplitude \
        "Steady amplitude, all four blocks extracted" \
        amp mV "Differential amplitude (mV)" {} $table $target_mv "target $target_mv mV" $source]
}

# Small-signal Rneg over Rm against code
proc plots::rneg_script {table source} {
    variable rneg_limit
    return [code_script plot_rneg "Small-signal Rneg over Rm at 2.4 GHz, all four blocks extracted" \
        rneg Rneg/Rm "Rneg / Rm (ratio)" {"set yrange \[0:*\]"} $table $rneg_limit "minimum $rneg_limit" $source]
}

# Detector reading against the true amplitude
proc plots::detector_script {table source} {
    variable corners
    variable colors
    variable band
    set lines [list [preamble plot_detector "Detector reading 2 (ATR - ATD), detector extracted" $source]]
    set series {}
    foreach corner $corners {
        foreach set {plain harmonic} {
            lappend lines [block ${set}_$corner "true amplitude, reading (mV)" [dict get $table $corner $set]]
        }
    }
    set low [expr {1 - $band}]
    set high [expr {1 + $band}]
    set percent [expr {round($band * 100)}]
    lappend lines "set xlabel 'True differential amplitude (mV)'" "set ylabel 'Reading (mV)'" \
        "set xrange \[240:560\]" "set yrange \[200:620\]" "set key top left font ',8'"
    foreach corner $corners {
        set color [dict get $colors $corner]
        lappend series "\$plain_$corner using 1:2 with points pt 7 ps 1.0 lc rgb '$color' title '$corner'"
        lappend series "\$harmonic_$corner using 1:2 with points pt 6 ps 1.3 lc rgb '$color' title '$corner, with 2nd harmonic'"
    }
    lappend series "x with lines lw 1 lc rgb 'black' title 'ideal'"
    lappend series "$high * x with lines dt 2 lc rgb 'gray40' title '$percent% band'"
    lappend series "$low * x with lines dt 2 lc rgb 'gray40' notitle"
    lappend lines [plot $series] "unset output"
    return [join $lines \n]
}

# Start-up envelopes, with their 90% points
proc plots::startup_script {table record source} {
    variable corners
    variable colors
    set title "Start-up from 1 mV, Verilog-A model"
    if {[llength $record]} {
        append title ", and transistors at tt"
    }
    set lines [list [preamble plot_startup $title $source]]
    set series {}
    set marks {}
    foreach corner $corners {
        lassign [dict get $table $corner] envelope final reach
        lassign $envelope times amplitudes
        set rows [lmap time $times amplitude $amplitudes {
            list [expr {$time * 1e6}] [expr {$amplitude * 1e3}]
        }]
        lappend lines [block model_$corner "time (us), amplitude (mV)" $rows]
        lappend series "\$model_$corner using 1:2 with lines lw 1.5 lc rgb '[dict get $colors $corner]' title 'model, $corner'"
        lappend marks [list $reach [expr {0.9 * $final}] [dict get $colors $corner]]
    }
    if {[llength $record]} {
        lassign $record envelope final reach
        lassign $envelope times amplitudes
        set rows [lmap time $times amplitude $amplitudes {
            list [expr {$time * 1e6}] [expr {$amplitude * 1e3}]
        }]
        lappend lines [block transistor "time (us), amplitude (mV)" $rows]
        lappend series "\$transistor using 1:2 with lines lw 1.5 dt 2 lc rgb 'black' title 'transistors (all four blocks extracted), tt'"
        lappend marks [list $reach [expr {0.9 * $final}] black]
    }

    # Mark each 90% level up to the time it is reached
    lappend lines [block reach "time (us), 90% of final amplitude (mV)" [lmap mark $marks {lrange $mark 0 1}]]
    foreach mark $marks {
        lassign $mark time level color
        lappend lines [format "set arrow from 0,%.6g to %.6g,%.6g nohead dt 3 lc rgb '%s'" $level $time $level $color]
    }
    lappend series "\$reach using 1:2 with points pt 9 ps 1.4 lc rgb 'black' title '90% of final amplitude'"
    lappend lines "set xlabel 'Time (us)'" "set ylabel 'Differential amplitude (mV)'" \
        "set xrange \[0:*\]" "set yrange \[0:*\]" "set key bottom right"
    lappend lines [plot $series] "unset output"
    return [join $lines \n]
}

# Run gnuplot on a command file in the work folder, where it names its PNG
proc plots::draw {name script work} {
    variable limit_bytes
    file mkdir $work
    set command [file join $work $name.gp]
    set drawn [file join $work $name.png]
    file delete $drawn
    set handle [open $command w]
    puts $handle $script
    close $handle
    if {[catch {exec gnuplot -e "cd '$work'" $command < /dev/null 2>@1} output] || [regexp -nocase -line {^.*error.*$} $output]} {
        file delete $drawn
        error "gnuplot failed on $command: $output"
    }
    if {[string trim $output] ne ""} {
        puts "plots: gnuplot said: [string trim $output]"
    }
    if {![file isfile $drawn] || [file size $drawn] == 0} {
        error "gnuplot wrote no $drawn"
    }
    if {[file size $drawn] > $limit_bytes} {
        error "$drawn has [file size $drawn] bytes, more than $limit_bytes"
    }
    puts "plots: drew $drawn ([file size $drawn] bytes)"
    return $drawn
}

# Read every input, then draw the four plots
proc plots::main {run {record_folder {}}} {
    variable corners
    variable work
    variable target
    if {[auto_execok gnuplot] eq {}} {
        error "gnuplot is not installed (apt-get install -y -q gnuplot-nox)"
    }
    set run [file normalize $run]
    if {![file isdirectory $run]} {
        error "no run folder $run"
    }
    puts "plots: generating the datasheet plots from $run"

    # Read the steps, det and model outputs of each corner
    set steps {}
    set detector {}
    set model {}
    foreach corner $corners {
        set path [file join $run spec steps $corner command.log]
        dict set steps $corner [steps_log [slurp $path] $path $corner]
        set path [file join $run spec det $corner run.log]
        dict set detector $corner [det_log [slurp $path] $path]
        set path [file join $run spec model $corner startup.model]
        set envelope [envelope_file [slurp $path] $path]
        dict set model $corner [list $envelope {*}[reach $envelope $path]]
    }

    # Read the transistor record when one is given
    set record {}
    if {$record_folder ne ""} {
        set record_folder [file normalize $record_folder]
        if {![file isdirectory $record_folder]} {
            error "no record folder $record_folder"
        }
        set path {}
        foreach candidate [list [file join $record_folder startup.transistor] \
                [file join $record_folder spec startup tt startup.transistor]] {
            if {[file isfile $candidate]} {
                set path $candidate
                break
            }
        }
        if {$path eq ""} {
            puts "plots: $record_folder holds no startup.transistor, so the start-up plot shows the model alone"
        } else {
            set envelope [envelope_file [slurp $path] $path]
            set record [list $envelope {*}[reach $envelope $path]]
        }
    }

    # Generate each plot through its own command file
    set drawn [list \
        [draw plot_amplitude [amplitude_script $steps $run] $work] \
        [draw plot_rneg [rneg_script $steps $run] $work] \
        [draw plot_detector [detector_script $detector $run] $work] \
        [draw plot_startup [startup_script $model $record $run] $work]]

    # Move the plots into place once all four are drawn
    file mkdir $target
    foreach path $drawn {
        set destination [file join $target [file tail $path]]
        file rename -force $path $destination
        puts "plots: wrote $destination"
    }
    puts "plots: generated [llength $drawn] plots in $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh doc/plots.tcl RUN_FOLDER ?RECORD_FOLDER?"
        exit 2
    }
    if {[catch {plots::main {*}$argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
