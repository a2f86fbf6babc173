# Cultrim amplitude steps over all codes

source [file join [file dirname [info script]] steady.tcl]

set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
puts "steps at $env(SIGNOFF_CORNER): all 16 codes, $vdd V, $temp C"

# Preset each code on the line through the last two live codes
set amplitudes {}
set ratios {}
set undecided {}
set range_low 0.280
set range_high 0.520
set preset [steady::guess 0]
for {set code 0} {$code < 16} {incr code} {
    set ratio [steady::rneg_ratio $code $vdd $temp]
    dict set ratios $code $ratio
    puts [format "rneg_ratio_code%d = %.3f" $code $ratio]
    set result [steady::run $code $vdd $temp $preset amplitude]
    if {[dict exists $result amplitude]} {
        set amplitude [dict get $result amplitude]
    } elseif {$ratio < 1.0} {
        # Take a code as dead only when the small-signal Rneg cannot cover Rm alone
        puts "code $code does not start (Rneg ratio $ratio), amplitude taken as 0"
        set amplitude 0.0
    } else {
        error "code $code has no decided amplitude, yet its Rneg ratio is $ratio"
    }
    puts [format "amp_code%d_mv = %.2f" $code [expr {$amplitude * 1e3}]]
    lappend amplitudes $amplitude

    # Judge the reading against the amplitude of the same run, 280 to 520 mV
    if {$amplitude >= $range_low && $amplitude <= $range_high} {
        if {![dict exists $result atd]} {
            # Repeat an undecided reading once, with the reading among the fits
            # that decide a repeat. Needing it for every code would add runs
            # to codes outside the range too.
            puts "code $code: reading undecided, repeating with the reading fit"
            set result [steady::run $code $vdd $temp $amplitude {amplitude reading}]
        }
        if {[dict exists $result atd] && [dict exists $result amplitude]} {
            set fitted [dict get $result amplitude]
            set reading [expr {2.0 * ([dict get $result atr] - [dict get $result atd])}]
            set deviation [expr {($reading - $fitted) / $fitted * 100}]
            puts [format "code %d: amplitude %.1f mV, reading %.1f mV, error %+.2f%%" \
                $code [expr {$fitted * 1e3}] [expr {$reading * 1e3}] $deviation]
            puts [format "det_err_pct = %.2f" [expr {abs($deviation)}]]
        } else {
            puts "reading failed at code $code: no decided fit while the amplitude is in range"
            lappend undecided $code
        }
    }
    if {$amplitude > 0.05 && $code > 0 && [lindex $amplitudes end-1] > 0.05} {
        set preset [expr {2 * $amplitude - [lindex $amplitudes end-1]}]
    } elseif {$amplitude > 0.05} {
        set units [expr {$steady::base_units + $code}]
        set preset [expr {$amplitude * ($units + 1.0) / $units}]
    } else {
        set preset [steady::guess [expr {$code + 1}]]
    }
}

# Report the largest step between adjacent codes
set largest 0.0
foreach low [lrange $amplitudes 0 end-1] high [lrange $amplitudes 1 end] {
    set step [expr {abs($high - $low)}]
    if {$step > $largest} {
        set largest $step
    }
}
puts [format "step_max_mv = %.2f" [expr {$largest * 1e3}]]

# Compare the boost state's Rneg with code 15's
set steady::boost 1
set boosted [steady::rneg_ratio 15 $vdd $temp]
set steady::boost 0
puts [format "rneg_ratio_boost = %.3f" $boosted]
puts [format "boost_rneg_gain = %.3f" [expr {$boosted / [dict get $ratios 15]}]]

# Fail the bench when a reading in range was left without a figure
if {[llength $undecided]} {
    puts stderr "steps: no decided reading at code(s) $undecided, whose amplitude lies in 280 to 520 mV"
    exit 1
}
