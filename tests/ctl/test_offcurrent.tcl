# Controller power-down current tests

source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
source [file join $root flow offcurrent.tcl]
set scratch [scratch_folder ctl-offcurrent]
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech ngspice]

set netlist {module cultrim_ctl (clk,
    en,
    ready);
 input clk;
 input en;
 output ready;

 wire \sync[0] ;

 sg13g2_inv_1 \first$cell  (.A(en),
    .Y(\sync[0] ));
 sg13g2_inv_1 second (.A(\sync[0] ),
    .Y(ready));
endmodule
}

# Write a file
proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Netlist conversion
test convert-instances {each cell becomes an instance with the library's port order and the supplies} -body {
    set ports [offcurrent::subckt_ports ".subckt sg13g2_inv_1 Y A VDD VSS\nXN Y A VSS VSS nmos\n.ends\n"]
    offcurrent::spice [offcurrent::instances $netlist cultrim_ctl] $ports
} -result "Xfirst_cell sync_0_ en vdd vss sg13g2_inv_1\nXsecond ready sync_0_ vdd vss sg13g2_inv_1"

test convert-unknown {a cell that the library lacks fails} -body {
    offcurrent::spice [offcurrent::instances $netlist cultrim_ctl] {sg13g2_buf_1 {X A VDD VSS}}
} -returnCodes error -result "the kit's cell library has no sg13g2_inv_1"

test convert-module {a netlist without the module fails} -body {
    offcurrent::instances $netlist other
} -returnCodes error -result "no module other in the netlist"

test convert-garbled {an unparsed statement fails} -body {
    offcurrent::instances [string map {"sg13g2_inv_1 second" "sg13g2_inv_1 second ="} $netlist] cultrim_ctl
} -returnCodes error -match glob -result "unparsed netlist statement*"

test convert-assign {an assignment fails rather than being dropped} -body {
    offcurrent::instances [string map {"endmodule" " assign ready = en;\nendmodule"} $netlist] cultrim_ctl
} -returnCodes error -match glob -result "the netlist assigns a net*"

# Supply current of a known load
# Each stand-in cell is a resistor across the supply, 1.26 Mohm, so 1 uA
# each at 1.26 V, 2 uA for the two.
test current-known {two cells of 1 uA each draw 2 uA} -body {
    set path [spill [file join $scratch netlist.v] $netlist]
    set library [spill [file join $scratch cells.spice] \
        ".subckt sg13g2_inv_1 Y A VDD VSS\nRLOAD VDD VSS 1.26meg\n.ends\n"]
    set current [offcurrent::run $path $library $kit $scratch]
    near $current 2e-6 1e-9
} -result 1

test current-missing {a missing netlist fails} -body {
    offcurrent::run [file join $scratch none.v] [file join $scratch cells.spice] $kit $scratch
} -returnCodes error -match glob -result "*no such file*"

finish $scratch
