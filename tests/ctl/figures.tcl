# Figures of the controller's runs

# Return the count of a testbench log's last failures line
proc failures_of {text} {
    set count {}
    foreach line [split $text \n] {
        if {[regexp {^failures = (\S+)\s*$} $line -> value]} {
            if {![string is integer -strict $value] || $value < 0} {
                error "garbled line: $line"
            }
            set count $value
        }
    }
    if {$count eq {}} {
        error "no failures line"
    }
    return $count
}
