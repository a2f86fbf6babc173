#!/usr/bin/env tclsh
# Start-up controller logic bench

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests ctl figures.tcl]

set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cells [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build ctl]}]
file mkdir $work
set image [file join $work cultrim_ctl_tb.vvp]
file delete -force $image

# Compile the RTL with the kit's clock-gate model
# Icarus cannot take the kit's ifnone edge paths and says so once a path,
# so those lines go to the log and every other message is printed
puts "ctl: compiling rtl/cultrim_ctl.sv"
set compile [list iverilog -g2012 -s cultrim_ctl_tb -o $image \
    [file join $root rtl cultrim_ctl.sv] [file join $root tests ctl cultrim_ctl_tb.sv] \
    -l [file join $cells sg13g2_stdcell.v] -l [file join $cells sg13g2_udp.v]]
set failed [catch {exec {*}$compile 2>@1} messages]
set log [open [file join $work compile.log] w]
puts $log $messages
close $log
foreach line [split $messages \n] {
    if {$line ne "" && ![string match "*sorry: ifnone with an edge-sensitive path*" $line]} {
        puts $line
    }
}
if {$failed || ![file exists $image]} {
    puts stderr "ctl: iverilog failed"
    exit 1
}

# Run the testbench
puts "ctl: running the testbench"
set started [clock milliseconds]
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    puts stderr "ctl: vvp failed"
    exit 1
}
set log [open [file join $work run.log] w]
puts $log $output
close $log
foreach line [split $output \n] {
    if {$line ne "" && ![regexp {^failures = } $line] && ![string match {*$finish called*} $line]} {
        puts $line
    }
}

# Count the testbench's failures
if {[catch {failures_of $output} failures]} {
    puts stderr "ctl: $failures"
    exit 1
}
puts [format "ctl: %.1f s of simulation" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Check the SPICE view that the signoff run gives, or the committed one
cd $root
if {[info exists env(SIGNOFF_NETLIST)]} {
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
} else {
    set includes [list [file join $root rtl cultrim_ctl.spice]]
}
if {[catch {source [file join $root tests ctl cosim.tcl]} message]} {
    puts stderr "ctl: $message"
    exit 1
}

puts "failures = [expr {$failures + $cosim_failures}]"
