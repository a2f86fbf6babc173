# Figures of the controller's flow reports

# Count the detailed router's violations in its DRC report
proc route_violations {text} {
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "route DRC report holds no violation type line but is not empty"
    }
    return $count
}

# Split a KLayout report's items into density rules and all other rules
# A description that names a density or coverage ratio marks a density rule
proc deck_violations {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>} $text]} {
        error "not a whole KLayout report database"
    }
    set density_rules {}
    foreach {- name description} [regexp -all -inline \
            {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
        if {[regexp -nocase {density|coverage ratio} $description]} {
            lappend density_rules $name
        }
    }
    set density 0
    set other 0
    foreach {- category} [regexp -all -inline {<item>.*?<category>([^<]*)</category>} $text] {
        if {[string trim $category "'"] in $density_rules} {
            incr density
        } else {
            incr other
        }
    }
    return [list $other $density]
}

# Read the worst slack of each check at each corner from the timing report
proc slacks_of {text} {
    set slacks [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(slow|fast) (setup|hold|recovery|removal) slack = (\S+)$} $line -> corner check value]} {
            if {![string is double -strict $value]} {
                error "garbled slack: $line"
            }
            dict set slacks $check $corner $value
        }
    }
    foreach check {setup hold recovery removal} {
        foreach corner {slow fast} {
            if {![dict exists $slacks $check $corner]} {
                error "no $check slack at the $corner corner"
            }
        }
    }
    return $slacks
}

# Return the worst slack of one check over both corners
proc worst_slack {slacks check} {
    return [expr {min([dict get $slacks $check slow], [dict get $slacks $check fast])}]
}

# Return the ports of one subcircuit of a SPICE netlist, in lower case
proc subckt_ports {text name} {
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s+(.*)$" $line -> ports]} {
            set found {}
            foreach port $ports {
                if {[string first = $port] < 0} {
                    lappend found [string tolower $port]
                }
            }
            return $found
        }
    }
    error "no subcircuit $name"
}

# Return the routed block's ports from the timing log, buses flattened to SPICE names
proc routed_ports {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^port (\S+)$} $line -> port]} {
            lappend found [string tolower [regsub {\[(\d+)\]$} $port {\1}]]
        }
    }
    if {[llength $found] == 0} {
        error "no port of the routed block"
    }
    return $found
}

# Count the ports that one list has and the other lacks
proc port_mismatches {spice routed} {
    set count 0
    foreach port $spice {
        if {$port ni $routed} {
            puts "flow: port $port of the SPICE view is not in the routed block"
            incr count
        }
    }
    foreach port $routed {
        if {$port ni $spice} {
            puts "flow: port $port of the routed block is not in the SPICE view"
            incr count
        }
    }
    return $count
}
