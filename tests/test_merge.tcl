# Finger merge tests

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root layout merge_fingers.tcl]
set scratch [scratch_folder merge]
set cases [file join $root tests cases]
set schematic [file join $cases merge_schematic.spice]

# Find a device line by name in a merged netlist
proc line_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc param {line key} {
    if {![regexp "(?:^| )$key=(\\S+)" $line -> value]} {
        return ""
    }
    return [merge::number $value]
}

# Merge the two-finger case once for the tests below
set merged [merge::run [file join $cases merge_extracted.spice] [list $schematic]]

test merge-width {two fingers of 2 um join into 4 um in two fingers} -body {
    set line [line_of $merged XM1]
    list [format %.3g [param $line w]] [expr {int([param $line ng])}]
} -result {4e-06 2}

test merge-flipped-areas {a finger drawn source first adds its source area to the drain} -body {
    set line [line_of $merged XM1]
    lmap key {ad as pd ps} {format %.3g [param $line $key]}
} -result {5e-13 1.2e-12 4e-06 7.8e-06}

test merge-flipped-first {the same fingers in the other order give the same device} -body {
    set path [file join $scratch reversed.spice]
    set handle [open [file join $cases merge_extracted.spice]]
    set lines [split [read $handle] \n]
    close $handle
    set first [lsearch -glob $lines {X0 *}]
    set second [lsearch -glob $lines {X1 *}]
    set reordered [lreplace $lines $first [expr {$second + 1}] \
        [lindex $lines $second] [lindex $lines [expr {$second + 1}]] [lindex $lines $first]]
    set handle [open $path w]
    puts -nonewline $handle [join $reordered \n]
    close $handle
    set line [line_of [merge::run $path [list $schematic]] XM1]
    set drain_first [expr {[lindex $line 1] eq "Y"}]
    set areas [lmap key {ad as} {format %.3g [param $line $key]}]
    if {!$drain_first} {
        set areas [lreverse $areas]
    }
    set areas
} -result {5e-13 1.2e-12}

test merge-lengths-apart {devices of other lengths stay apart} -body {
    set line [line_of $merged XM2]
    list [format %.3g [param $line w]] [expr {int([param $line ng])}] [format %.3g [param $line l]]
} -result {4e-06 1 5e-07}

test merge-inner-name {a device of an own subcircuit takes its hierarchical name and nets} -body {
    set line [line_of $merged Xh.XMb]
    list [lrange $line 1 4] [format %.3g [param $line w]] [expr {int([param $line ng])}]
} -result {{Y xh.ga VSS VSS} 6e-06 3}

test merge-capacitors-kept {capacitor devices are renamed and wire capacitors kept} -body {
    list [lrange [line_of $merged XC1] 1 3] [lrange [line_of $merged Xh.XCa] 1 3] \
        [line_of $merged Cw0] [line_of $merged Cw1]
} -result {{A VSS cap_cmim} {A xh.ga cap_cmim} {Cw0 A VSS 1.5e-15} {Cw1 Y xh.ga 2e-16}}

test merge-device-count {six MOS fingers become three devices} -body {
    llength [lsearch -all -regexp [split $merged \n] {^X\S* .*sg13_lv_nmos}]
} -result 3

test merge-garbled {a width with no number fails} -body {
    merge::run [file join $cases merge_garbled.spice] [list $schematic]
} -returnCodes error -match glob -result {not a number: 2x}

test merge-missing-file {a missing netlist fails} -body {
    merge::run [file join $cases no_such_netlist.spice] [list $schematic]
} -returnCodes error -match glob -result {cannot read *}

test merge-no-subckt {a netlist with no subcircuit fails} -body {
    set path [file join $scratch empty.spice]
    set handle [open $path w]
    puts $handle "* nothing here"
    close $handle
    merge::run $path [list $schematic]
} -returnCodes error -result "no .subckt line in [file join $scratch empty.spice]"

test merge-other-cell {a schematic without the extracted cell fails} -body {
    set path [file join $scratch other.spice]
    set handle [open $path w]
    puts $handle ".subckt other A\nXR A A A rppd w=1u l=1u\n.ends other"
    close $handle
    merge::run [file join $cases merge_extracted.spice] [list $path]
} -returnCodes error -match glob -result {no subcircuit merge_top in *}

finish $scratch
