# Enable and comparator-load bench tests

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set scratch [scratch_folder enable]
set env(SIGNOFF_DIR) $scratch
source [file join $root benches enable.tcl]
source [file join $root benches cmpload.tcl]

# Read a file whole
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Probe the DAC's TAIL in a copy of the top
test variant-probe {the probed copy has its own name, the probe and the DAC on TAILDAC} -body {
    set path [steady::variant cultrim_probed {{^(Xdac .*) TAIL (.* cultrim_dac)$} {\1 TAILDAC \2}} \
        {"Vtailprobe TAIL TAILDAC 0"}]
    set text [slurp $path]
    list [regexp -line {^\.subckt cultrim_probed VDD } $text] \
        [regexp -line {^Xdac .* TAILDAC .*cultrim_dac$} $text] \
        [regexp -line {^Xcore .* TAIL } $text] \
        [regexp -line {^Vtailprobe TAIL TAILDAC 0\n\.ends cultrim_probed$} $text] \
        $steady::top
} -result {1 1 1 1 cultrim_probed}

test variant-missing {a substitution that matches no line fails} -body {
    steady::variant cultrim_probed {{^Xnothing (.*)$} {\1}} {}
} -returnCodes error -match glob -result {*gave 2 of the 3 lines*}

# Detector error of a steady run
test error-known {a reading 5% over its amplitude gives 5, and one under gives a negative error} -body {
    set high [cmpload::error_pct {amplitude 0.4 atr 0.61 atd 0.40} high]
    set low [cmpload::error_pct {amplitude 0.4 atr 0.61 atd 0.42} low]
    list [near $high 5.0 1e-9] [near $low -5.0 1e-9]
} -result {1 1}

test error-missing {a run without a decided reading fails} -body {
    cmpload::error_pct {amplitude 0.4 atr 0.61} plain
} -returnCodes error -match glob -result {*no decided atd*}

test error-garbled {a reading that is not a number fails} -body {
    cmpload::error_pct {amplitude 0.4 atr 0.61 atd none} plain
} -returnCodes error -match glob -result {*}

finish $scratch
