# Controller figure tests

source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
source [file join $root tests ctl figures.tcl]
source [file join $root flow figures.tcl]
set scratch [scratch_folder ctl-figures]

# Testbench log
test failures-count {the last failures line gives the count} -body {
    failures_of "case reset\nFAIL at 3.0 ns: reset\nfailures = 3\n"
} -result 3

test failures-missing {a log without a failures line fails} -body {
    failures_of "case reset\ncase boost at 64 MHz\n"
} -returnCodes error -match glob -result "no failures line"

test failures-garbled {a garbled count fails} -body {
    failures_of "failures = three\n"
} -returnCodes error -match glob -result "garbled line*"

# Route DRC report
set two_shorts {violation type: Short
	srcs: net12 net14
	bbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer Metal2
violation type: Cut spacing
	srcs: net3
	bbox = ( 1.0, 1.0 ) - ( 1.2, 1.2 ) on Layer Via1
}

test route-count {two violations count as two} -body {
    route_violations $two_shorts
} -result 2

test route-clean {an empty report counts none} -body {
    route_violations ""
} -result 0

test route-garbled {a report with no violation type line fails} -body {
    route_violations "Segmentation fault\n"
} -returnCodes error -match glob -result "*no violation type*"

# KLayout report
set deck {<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category>
   <name>M1.b</name>
   <description>Min. Metal1 space or notch = 0.18</description>
  </category>
  <category>
   <name>M1.j/k</name>
   <description>Global Metal1 density [%] = 35.0 .. 60.0</description>
  </category>
  <category>
   <name>M2Fil.h/k</name>
   <description>Metal2 and Metal2:filler coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 75.00</description>
  </category>
 </categories>
 <items>
  <item>
   <category>'M1.j/k'</category>
   <values><value>polygon: (0,0;0,99;99,99;99,0)</value></values>
  </item>
  <item>
   <category>'M2Fil.h/k'</category>
   <values><value>polygon: (0,0;0,99;99,99;99,0)</value></values>
  </item>
  <item>
   <category>'M1.b'</category>
   <values><value>edge-pair: (1,1;1,2)|(1.1,1;1.1,2)</value></values>
  </item>
 </items>
</report-database>
}

test deck-split {one spacing item and two density items} -body {
    deck_violations $deck
} -result {1 2}

test deck-truncated {a truncated report fails} -body {
    deck_violations [string range $deck 0 400]
} -returnCodes error -match glob -result "not a whole*"

# Timing report
set timing {slow setup slack = 8.426
slow hold slack = 0.389
slow recovery slack = 12.291
slow removal slack = 0.544
fast setup slack = 8.916
fast hold slack = -0.050
fast recovery slack = 12.367
fast removal slack = 0.159
}

test slack-hold {the worst hold is the fast corner's} -body {
    worst_slack [slacks_of $timing] hold
} -result -0.05

test slack-setup {the worst setup is the slow corner's} -body {
    worst_slack [slacks_of $timing] setup
} -result 8.426

test slack-missing {a missing removal figure fails} -body {
    slacks_of [regsub -line {^fast removal.*$} $timing {fast removal paths = 0}]
} -returnCodes error -match glob -result "no removal slack at the fast corner"

test slack-garbled {a garbled slack fails} -body {
    slacks_of [string map {8.916 INF8} $timing]
} -returnCodes error -match glob -result "garbled slack*"

# Ports of the SPICE view against the routed block
set view {* view
.subckt cultrim_ctl clk en cmp fast code0 code1
+ code2 code3 dcode0 dcode1 dcode2 dcode3 boost ready vdd vss
.ends cultrim_ctl
}
set routed "port clk\nport en\nport cmp\nport fast\nport code\[0\]\nport code\[1\]\nport code\[2\]\nport code\[3\]
port dcode\[0\]\nport dcode\[1\]\nport dcode\[2\]\nport dcode\[3\]\nport boost\nport ready\nport VDD\nport VSS\n"

test ports-equal {the view's ports, continued on a second line, match the routed block} -body {
    port_mismatches [subckt_ports $view cultrim_ctl] [routed_ports $routed]
} -result 0

test ports-missing {a port left out of the routed block counts once} -body {
    port_mismatches [subckt_ports $view cultrim_ctl] [routed_ports [string map {"port ready\n" ""} $routed]]
} -output "flow: port ready of the SPICE view is not in the routed block\n" -result 1

test ports-no-subckt {a netlist without the subcircuit fails} -body {
    subckt_ports "* empty\n" cultrim_ctl
} -returnCodes error -result "no subcircuit cultrim_ctl"

test ports-no-routed {a log without ports fails} -body {
    routed_ports "slow setup slack = 1.0\n"
} -returnCodes error -result "no port of the routed block"

finish $scratch
