# Comparator bench tests

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set scratch [scratch_folder cmp]
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech ngspice]
set models [file join $kit models]

# Load the kit's MOS model in the scratch folder
set handle [open [file join $scratch .spiceinit] w]
puts $handle "set ng_nomodcheck"
puts $handle "osdi [file join $kit osdi psp103.osdi]"
close $handle

# Run the bench on stand-ins of known threshold, hysteresis and delay
# The comparator is a behavioural latch on the reading 2 (REPOUT - HOLDOUT),
# whose output settles through an RC of time constant tau. The detector is
# a fixed replica level.
proc measure {threshold hysteresis tau {high 1}} {
    global scratch models root
    set handle [open [file join $root benches cmp.sp]]
    set bench [lrange [split [read $handle] \n] 1 end]
    close $handle
    set path [file join $scratch cmp.sp]
    set handle [open $path w]
    puts $handle "Comparator bench on stand-ins"
    puts $handle ".lib [file join $models cornerMOSlv.lib] mos_tt"
    puts $handle ".temp 27"
    puts $handle ".param vdd=1.2 trimmed_mv=351.4"
    puts $handle ".subckt cultrim_det VDD VSS XP XN TEST ATD ATR VBN VBP HOLDOUT REPOUT"
    puts $handle "VREPOUT REPOUT 0 0.85"
    puts $handle ".ends cultrim_det"
    puts $handle ".subckt cultrim_cmp VDD VSS HOLDOUT REPOUT VBN VBP OUT"
    puts $handle "BLATCH LATCH 0 V = (2*(v(REPOUT) - v(HOLDOUT)) > $threshold - $hysteresis*(v(OUT) > 0.5*v(VDD))) ? $high*v(VDD) : 0"
    puts $handle "RSETTLE LATCH OUT 1k"
    puts $handle "CSETTLE OUT 0 [expr {$tau / 1e3}]"
    puts $handle ".ends cultrim_cmp"
    puts $handle [join $bench \n]
    close $handle
    cd $scratch
    catch {exec ngspice -b $path 2>@1} text
    set figures {}
    foreach name {threshold_mv hysteresis_mv delay_ns margin_mv idc_na} {
        if {[regexp -line "^$name = (\\S+)\\s*$" $text -> value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach {line name} [regexp -all -line -inline {^(\w+) measurement failed} $text] {
        dict lappend figures failed $name
    }
    return $figures
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "no $name"
    }
    expr {abs([dict get $figures $name] - $expected) <= $tolerance}
}

test known-1 {a latch at 300 mV with 20 mV of hysteresis reads so} -body {
    set figures [measure 0.3 0.02 0.2e-9]
    list [near $figures threshold_mv 300 0.5] [near $figures hysteresis_mv 20 1] [near $figures margin_mv 51.4 0.5]
} -result {1 1 1}

test known-2 {the delay is the RC's time to half the supply, from the step's middle} -body {
    set figures [measure 0.28 0.02 2e-9]
    near $figures delay_ns [expr {2 * log(2)}] 0.1
} -result 1

test known-3 {the gates draw no current} -body {
    near [measure 0.28 0.02 0.2e-9] idc_na 0 1e-6
} -result 1

test missing-1 {an output that never switches fails both measurements} -body {
    set figures [measure 0.5 0.02 0.2e-9]
    list [dict keys $figures] [dict get $figures failed]
} -result {{idc_na failed} {threshold delay}}

test missing-2 {an output that swings only half the supply fails both measurements} -body {
    set figures [measure 0.3 0.02 0.2e-9 0.5]
    list [dict keys $figures] [dict get $figures failed]
} -result {{idc_na failed} {threshold delay}}

finish $scratch
