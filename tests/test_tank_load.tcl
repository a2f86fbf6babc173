# Tank load tests

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set scratch [scratch_folder tank-load]

# Take the tank load lines of the det bench as they stand
proc bench_lines {} {
    deck_lines det.sp "\\* Measure the detector's load on each tank node*" "echo \"tank load on XP*"
}

# Run the bench's lines on a known load: on each side a capacitance in
# femtofarads, with a resistance beside it whose current the measurement must
# leave out; a negative capacitance is drawn as the inductance of the same
# reactance at 2.4 GHz
proc measure {cp cn {lines {}}} {
    global scratch
    if {$lines eq {}} {
        set lines [bench_lines]
    }
    set path [file join $scratch load.sp]
    set netlist {}
    lappend netlist "Tank load of a known detector"
    lappend netlist ".param f0=2.4e9 rsrc=1k"
    lappend netlist ".csparam f0=f0"
    lappend netlist "VACP SPA 0 dc 0 ac 0"
    lappend netlist "VACN SNA 0 dc 0 ac 0"
    lappend netlist "RSP SPA XP {rsrc}"
    lappend netlist "RSN SNA XN {rsrc}"
    lappend netlist "VIP XP XPD 0"
    lappend netlist "VIN XN XND 0"
    lappend netlist "IPROBER 0 XPD dc 0 ac 0"
    foreach {side c} [list XPD $cp XND $cn] {
        lappend netlist "R$side $side 0 20k"
        if {$c >= 0} {
            lappend netlist "C$side $side 0 ${c}f"
        } else {
            set henry [expr {1.0 / (pow(2 * 3.14159265 * 2.4e9, 2) * (-$c) * 1e-15)}]
            lappend netlist "L$side $side 0 $henry"
        }
    }
    return [run_figure $path [join $netlist \n] $lines tank_load_ff {no tank load}]
}

test known-1 {a known capacitance gives its load, beside a resistance} -body {
    near [measure 10 10] 10 0.05
} -result 1

test known-2 {the larger side is the figure, whichever side it is} -body {
    list [near [measure 8 14] 14 0.05] [near [measure 14 8] 14 0.05]
} -result {1 1}

test sign-1 {an inductive side gives no figure} -body {
    measure 10 -10
} -returnCodes error -result {no tank load}

test missing-1 {lines that leave one side undriven give no figure} -body {
    set lines [lsearch -all -inline -not -glob [bench_lines] "alter vacn acmag=1*"]
    measure 10 10 $lines
} -returnCodes error -result {no tank load}

finish $scratch
