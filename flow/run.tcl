#!/usr/bin/env tclsh
# Cultrim controller flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]
source [file join $root flow offcurrent.tcl]

set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 cultrim_ctl base]
set reports [file join $work reports ihp-sg13g2 cultrim_ctl base]
set started [clock seconds]

# Start from an empty run folder so that no earlier result is read
file delete -force $work
file mkdir $work

# Drop the make flags of a calling make, because its jobserver runs the
# stock flow's steps side by side, and they race on their results
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# Run the stock flow and the kit's DRC deck on one thread
puts "flow: synthesis to routed GDS and DRC, log in build/flow/make.log"
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work CTL_ROOT=$root NUM_CORES=1 -j1 finish drc]
if {[catch {exec {*}$make >& [file join $work make.log]}]} {
    puts stderr "flow: make failed, see build/flow/make.log"
    exit 1
}
puts [format "flow: routed in %d s" [expr {[clock seconds] - $started}]]

# Read the violation counts
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
if {[catch {
    set routed [route_violations [slurp [file join $reports 5_route_drc.rpt]]]
    lassign [deck_violations [slurp [file join $reports 6_drc.lyrdb]]] deck density
} message]} {
    puts stderr "flow: $message"
    exit 1
}

# Time the routed design at both corners
puts "flow: timing at the slow and fast corners"
set env(CTL_RESULTS) $results
set env(CTL_ROOT) $root
if {[catch {exec openroad -threads 1 -no_init -exit [file join $root flow report.tcl] 2>@1} timing]} {
    puts $timing
    puts stderr "flow: OpenROAD timing failed"
    exit 1
}
set channel [open [file join $work timing.log] w]
puts $channel $timing
close $channel
if {[catch {slacks_of $timing} slacks]} {
    puts stderr "flow: $slacks"
    exit 1
}
# Compare the routed ports with the SPICE view that the signoff run gives, or the committed one
set view [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : [file join $root rtl cultrim_ctl.spice]}]
if {[catch {port_mismatches [subckt_ports [slurp $view] cultrim_ctl] [routed_ports $timing]} ports]} {
    puts stderr "flow: $ports"
    exit 1
}

# Run the routed netlist on the kit's cells with EN low
puts "flow: current with EN low and CLK at 64 MHz, ff, 1.26 V, 85 C"
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set library [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {[catch {offcurrent::run [file join $results 6_final.v] $library \
        [file join $kit libs.tech ngspice] $work} off]} {
    puts stderr "flow: $off"
    exit 1
}

foreach check {setup hold recovery removal} {
    puts "flow: $check slack [dict get $slacks $check slow] ns slow, [dict get $slacks $check fast] ns fast"
}

# Print the figures
set worst [expr {min([worst_slack $slacks setup], [worst_slack $slacks hold], \
    [worst_slack $slacks recovery], [worst_slack $slacks removal])}]
puts "flow: $routed route violations, $deck deck violations, $ports port mismatches, $density chip density rules unmet"
puts [format "flow: %d s in all" [expr {[clock seconds] - $started}]]
puts "setup_slack_ns = [worst_slack $slacks setup]"
puts "hold_slack_ns = [worst_slack $slacks hold]"
puts "recovery_slack_ns = [worst_slack $slacks recovery]"
puts "removal_slack_ns = [worst_slack $slacks removal]"
puts "slack_ns = $worst"
puts "violations = [expr {$routed + $deck + $ports}]"
puts "density_violations = $density"
puts [format "off_ua = %.3f" [expr {$off * 1e6}]]
