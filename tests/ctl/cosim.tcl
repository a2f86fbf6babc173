# Controller SPICE view check

# Run the SPICE view in ngspice from the project's root, with cells, work and
# includes (the files that define the view) set, and count its failures

# Compile the RTL for d_cosim
file mkdir build/ctl
puts "cosim: compiling build/ctl/cultrim_ctl_cosim.vvp"
if {[catch {exec iverilog -g2012 -s cultrim_ctl_cosim -o build/ctl/cultrim_ctl_cosim.vvp \
        rtl/cultrim_ctl.sv rtl/cultrim_ctl_cosim.sv \
        -l [file join $cells sg13g2_stdcell.v] -l [file join $cells sg13g2_udp.v] 2>@1} messages]} {
    puts $messages
    puts stderr "cosim: iverilog failed"
    error "cosim failed"
}

# Write the deck around the view under test
set deck [file join $work cosim.sp]
set channel [open $deck w]
puts $channel "Cultrim controller through d_cosim"
foreach include $includes {
    puts $channel ".include $include"
}
set source [open tests/ctl/cosim.sp]
puts $channel [read $source]
close $source
close $channel

# Run the deck from the project's root, where the view finds its image
puts "cosim: running the SPICE view with tests/ctl/cosim.sp"
if {[catch {exec ngspice -b $deck 2>@1} output]} {
    puts $output
    puts stderr "cosim: ngspice failed"
    error "cosim failed"
}
set channel [open [file join $work cosim.log] w]
puts $channel $output
close $channel

# Read one output level, which must lie within 25% of a rail
proc level {volts} {
    if {$volts < 0.3} {
        return 0
    } elseif {$volts > 0.9} {
        return 1
    }
    error "output at $volts V"
}

# Compare each sample with its known answer
set expected {
    5n   {5 0 0}
    100n {15 1 0}
    304n {5 0 0}
    340n {5 0 1}
    420n {10 0 1}
}
set cosim_failures 0
dict for {instant wanted} $expected {
    set number {-?[0-9.]+(?:e[-+]?[0-9]+)?}
    if {![regexp "at $instant levels ($number) ($number) ($number) ($number) ($number) ($number)" \
            $output -> d0 d1 d2 d3 boost ready]} {
        puts "FAIL cosim at $instant: no sample"
        incr cosim_failures
        continue
    }
    if {[catch {
        set code [expr {[level $d0] + 2 * [level $d1] + 4 * [level $d2] + 8 * [level $d3]}]
        set found [list $code [level $boost] [level $ready]]
    } message]} {
        puts "FAIL cosim at $instant: $message"
        incr cosim_failures
    } elseif {$found ne $wanted} {
        puts "FAIL cosim at $instant: dcode boost ready $found, wanted $wanted"
        incr cosim_failures
    } else {
        puts "cosim at $instant: dcode [lindex $found 0], boost [lindex $found 1], ready [lindex $found 2]"
    }
}
puts "cosim: $cosim_failures failures"
