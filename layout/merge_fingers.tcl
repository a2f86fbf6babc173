# Finger merge of an extracted netlist

namespace eval merge {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}
    variable inner_nets {}
}

# Read a SPICE file as logical lines, joining continuations
proc merge::lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match +* $line]} {
            if {![llength $result]} {
                error "continuation with no line before it in $path"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Convert a SPICE number with its scale suffix
proc merge::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    foreach {suffix scale} $scales {
        set head [string range $text 0 end-[string length $suffix]]
        if {[string match *$suffix $text] && [string is double -strict $head]} {
            return [expr {$head * $scale}]
        }
    }
    error "not a number: $text"
}

# Split a device line into name, nets, model and parameters
proc merge::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set params [dict create]
    set rest {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "a net or model after the parameters: $line"
        } else {
            lappend rest $word
        }
    }
    if {[llength $rest] < 2} {
        error "a device line with no nets or no model: $line"
    }
    return [list $name [lrange $rest 0 end-1] [lindex $rest end] $params]
}

# List the schematic's devices, own subcircuits flattened with x1/n as x1_n
proc merge::schematic {paths top} {
    set subckts [dict create]
    foreach path $paths {
        set current ""
        foreach line [lines $path] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set current [string tolower [lindex $words 1]]
                dict set subckts $current ports [lmap port [lrange $words 2 end] {string tolower $port}]
                dict set subckts $current devices {}
            } elseif {$first eq ".ends"} {
                set current ""
            } elseif {$current ne "" && [string match x* $first]} {
                dict with subckts $current {
                    lappend devices [device $line]
                }
            }
        }
    }
    set top [string tolower $top]
    if {![dict exists $subckts $top]} {
        error "no subcircuit $top in [join $paths {, }]"
    }
    return [flatten $subckts $top "" {}]
}

proc merge::flatten {subckts cell prefix netmap} {
    set result {}
    foreach entry [dict get $subckts $cell devices] {
        lassign $entry name nets model params
        set nets [lmap net $nets {
            set net [string tolower $net]
            if {[dict exists $netmap $net]} {
                dict get $netmap $net
            } elseif {$prefix eq ""} {
                set net
            } else {
                set flat [string cat [string map {. _} $prefix] _ $net]
                dict set ::merge::inner_nets [string tolower $flat] [string tolower $prefix].$net
                set flat
            }
        }]
        set model [string tolower $model]
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "$path has [llength $nets] nets for the [llength $ports] ports of $model"
            }
            set inner [dict create]
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            lappend result {*}[flatten $subckts $model $path $inner]
        } else {
            lappend result [list $path $nets $model $params]
        }
    }
    return $result
}

# Key a device by its model and nets, diffusion nets in either order
proc merge::key {nets model params} {
    variable mos_models
    set nets [lmap net $nets {string tolower $net}]
    set model [string tolower $model]
    if {$model in $mos_models} {
        if {[llength $nets] != 4} {
            error "a $model with [llength $nets] nets"
        }
        lassign $nets drain gate source body
        set length [format %.4g [number [dict get $params l]]]
        return [list $model $gate $body $length {*}[lsort [list $drain $source]]]
    }
    return [list $model {*}[lsort $nets]]
}

# Merge one extracted netlist against its schematic
proc merge::run {extracted schematic_paths} {
    variable mos_models
    set body [lines $extracted]
    set header {}
    set cell ""
    foreach line $body {
        if {[string match -nocase .subckt* $line]} {
            set cell [lindex [regexp -all -inline {\S+} $line] 1]
            break
        }
    }
    if {$cell eq ""} {
        error "no .subckt line in $extracted"
    }

    # Name the schematic's devices by their keys
    variable inner_nets
    set inner_nets [dict create]
    set names [dict create]
    foreach entry [schematic $schematic_paths $cell] {
        lassign $entry name nets model params
        if {$model in $mos_models && ![dict exists $params l]} {
            error "schematic device $name has no length"
        }
        set key [key $nets $model $params]
        if {![dict exists $names $key]} {
            dict set names $key $name
        }
    }

    # Join the fingers in the order Magic wrote them
    set groups [dict create]
    set order {}
    set others {}
    set inside 0
    foreach line $body {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            set inside 1
            lappend order [list line $line]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            lappend order [list line $line]
            continue
        }
        if {!$inside || ![string match x* $first]} {
            lappend order [list line $line]
            continue
        }
        lassign [device $line] name nets model params
        set model [string tolower $model]
        if {$model ni $mos_models} {
            lappend order [list other [list $name $nets $model $params] $line]
            continue
        }
        foreach needed {w l} {
            if {![dict exists $params $needed]} {
                error "extracted device $name has no $needed"
            }
        }
        set key [key $nets $model $params]
        lassign $nets drain gate source
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name nets $nets model $model params $params \
                drain [string tolower $drain] w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend order [list group $key]
        }
        set group [dict get $groups $key]
        set flip [expr {[string tolower $drain] ne [dict get $group drain]}]
        dict set group w [expr {[dict get $group w] + [number [dict get $params w]]}]
        set fingers [expr {[dict exists $params ng] ? int([number [dict get $params ng]]) : 1}]
        dict set group ng [expr {[dict get $group ng] + $fingers}]
        foreach side {d s} {
            set from [expr {$flip ? [string map {d s s d} $side] : $side}]
            foreach kind {a p} {
                if {[dict exists $params $kind$from]} {
                    dict set group $kind$side [expr {[dict get $group $kind$side] + [number [dict get $params $kind$from]]}]
                }
            }
        }
        dict set groups $key $group
    }

    # Write the netlist, each device under its schematic name where one matches
    set taken [dict create]
    set output {}
    foreach item $order {
        switch [lindex $item 0] {
            line {
                lappend output [lindex $item 1]
            }
            other {
                lassign [lindex $item 1] name nets model params
                set key [key $nets $model $params]
                if {[dict exists $names $key] && ![dict exists $taken [dict get $names $key]]} {
                    set name [dict get $names $key]
                    dict set taken $name 1
                    set words [regexp -all -inline {\S+} [lindex $item 2]]
                    lappend output [join [lreplace $words 0 0 $name]]
                } else {
                    lappend output [lindex $item 2]
                }
            }
            group {
                set group [dict get $groups [lindex $item 1]]
                set name [dict get $group name]
                set key [lindex $item 1]
                if {[dict exists $names $key] && ![dict exists $taken [dict get $names $key]]} {
                    set name [dict get $names $key]
                    dict set taken $name 1
                }
                set params [dict get $group params]
                dict set params w [format %.6g [dict get $group w]]
                dict set params ng [dict get $group ng]
                foreach field {ad as pd ps} {
                    if {[dict exists $params $field]} {
                        dict set params $field [format %.6g [dict get $group $field]]
                    }
                }
                set words [list $name {*}[dict get $group nets] [dict get $group model]]
                dict for {field value} $params {
                    lappend words $field=$value
                }
                lappend output [join $words]
            }
        }
    }

    # Give the inner nets of own subcircuits their schematic paths (xbp_ga as xbp.ga)
    set renamed {}
    foreach line $output {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {[*.]*} $first]} {
            lappend renamed $line
            continue
        }
        set words [lmap word $words {
            set lower [string tolower $word]
            expr {[dict exists $inner_nets $lower] ? [dict get $inner_nets $lower] : $word}
        }]
        lappend renamed [join $words]
    }
    return [join $renamed \n]\n
}

# Command line: extracted netlist, output, schematic files
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED OUTPUT SCHEMATIC ?SCHEMATIC ...?"
        exit 2
    }
    lassign $argv extracted output
    if {[catch {merge::run $extracted [lrange $argv 2 end]} text]} {
        puts stderr "merge_fingers: $text"
        exit 1
    }
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "merge_fingers: wrote $output"
}
