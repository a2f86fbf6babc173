#!/usr/bin/env tclsh
# Cultrim controller current with EN low
#
# The routed netlist runs on the kit's transistor-level cells in ngspice at
# the fast corner, ff, 1.26 V and 85 C, with EN low and CLK running at
# 64 MHz, and the supply current is averaged over the last eight of ten
# clock periods.

namespace eval offcurrent {
    variable period 15.625e-9
    variable edge 100e-12
    variable stop [expr {10 * 15.625e-9}]
    variable from [expr {2 * 15.625e-9}]
    variable vdd 1.26
    variable temp 85
}

# Read a file whole
proc offcurrent::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Port order of every subcircuit in a SPICE library
proc offcurrent::subckt_ports {text} {
    set ports {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set ports $name [lmap word [split [string trim $rest]] {
                if {$word eq "" || [string match *=* $word]} continue
                set word
            }]
        }
    }
    return $ports
}

# Ports and cell instances of a flat gate-level Verilog module
proc offcurrent::instances {text module} {
    if {![regexp "module\\s+$module\\s*\\((\[^)\]*)\\);(.*?)endmodule" $text -> header body]} {
        error "no module $module in the netlist"
    }
    set cells {}
    set statement {}
    foreach line [split $body \n] {
        append statement " " [string trim $line]
        if {![string match *\; [string trim $line]]} {
            continue
        }
        set statement [string trim $statement]
        if {[regexp {^(input|output|wire|inout)\s} $statement]} {
            set statement {}
            continue
        }
        if {[regexp {^assign\s} $statement]} {
            error "the netlist assigns a net, which this conversion does not handle: $statement"
        }
        if {![regexp {^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)\s*;$} $statement -> cell name pins]} {
            error "unparsed netlist statement: $statement"
        }
        set connections {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $pins] {
            dict set connections $pin $net
        }
        lappend cells [list $cell $name $connections]
        set statement {}
    }
    if {![llength $cells]} {
        error "the module $module has no cell instance"
    }
    return $cells
}

# Turn a Verilog net name into a SPICE node name
proc offcurrent::node {net} {
    set net [string trimleft $net \\]
    return [string map {\[ _ \] _ $ _ . _} $net]
}

# Write the controller as SPICE instances of the kit's cells
proc offcurrent::spice {cells ports} {
    set lines {}
    set index 0
    foreach instance $cells {
        lassign $instance cell name connections
        if {![dict exists $ports $cell]} {
            error "the kit's cell library has no $cell"
        }
        set nodes {}
        foreach pin [dict get $ports $cell] {
            if {$pin in {VDD VSS}} {
                lappend nodes [string tolower $pin]
            } elseif {[dict exists $connections $pin]} {
                lappend nodes [node [dict get $connections $pin]]
            } else {
                lappend nodes unconnected_[incr index]
            }
        }
        lappend lines "X[node $name] [join $nodes] $cell"
    }
    return [join $lines \n]
}

proc offcurrent::run {netlist library kit folder} {
    variable period
    variable edge
    variable stop
    variable from
    variable vdd
    variable temp
    set models [file join $kit models]
    set cells [instances [slurp $netlist] cultrim_ctl]
    set body [spice $cells [subckt_ports [slurp $library]]]
    set high [expr {$period / 2 - $edge}]

    # Write the deck
    set deck [file join $folder offcurrent.sp]
    set channel [open $deck w]
    puts $channel "Cultrim controller current with EN low"
    puts $channel ".lib [file join $models cornerMOSlv.lib] mos_ff"
    puts $channel ".include $library"
    puts $channel ".temp $temp"
    puts $channel "VDD vdd 0 $vdd"
    puts $channel "VSS vss 0 0"
    puts $channel "VEN en 0 0"
    puts $channel "VFAST fast 0 $vdd"
    puts $channel "VCMP cmp 0 0"
    foreach bit {0 1 2 3} {
        puts $channel "VCODE$bit code_${bit}_ 0 0"
    }
    puts $channel "VCLK clk 0 pulse(0 $vdd 0 $edge $edge $high $period)"
    puts $channel $body
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "tran 20p $stop 0 100p"
    puts $channel "meas tran supply avg i(vdd) from=$from to=$stop"
    puts $channel "echo \"supply = \$&supply\""
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    # Load the kit's MOS model and run it in the deck's folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ng_nomodcheck"
    puts $channel "osdi [file join $kit osdi psp103.osdi]"
    close $channel
    set log [file join $folder offcurrent.log]
    if {[catch {exec sh -c "cd [list $folder] && ngspice -b offcurrent.sp" > $log 2>@1} message]} {
        error "ngspice failed on the controller's deck: $message"
    }
    set text [slurp $log]
    if {![regexp -line {^supply = (\S+)\s*$} $text -> supply] || ![string is double -strict $supply]} {
        error "no supply current in [file tail $log]"
    }
    return [expr {-$supply}]
}
