# Synthetic tester for the trim's reader command
# Reads 0.24 + 0.025 CODE volts, or misbehaves as the first argument says.

lassign $argv mode code
puts "setting code $code"
set atd 0.55
set atr [expr {$atd + (0.24 + 0.025 * $code) / 2}]
switch -- $mode {
    good {
        puts [format "%.4f %.4f" $atd $atr]
    }
    garbled {
        puts "$atd volts"
    }
    fields {
        puts "$atd $atr 0.1"
    }
    silent {
    }
    failing {
        puts stderr "no contact on ATD"
        exit 1
    }
    default {
        error "unknown mode $mode"
    }
}
