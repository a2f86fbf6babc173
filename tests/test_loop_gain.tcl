# Steering loop gain tests

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set scratch [scratch_folder loop-gain]

# Take the loop gain lines of the det bench as they stand
proc bench_lines {} {
    deck_lines det.sp "\\* Measure the steering loop's gain*" "echo \"pair transconductance*"
}

# Run the bench's lines on two nodes of known conductances and cross terms
# The pair pushes a (v(hold) - v(replica)) into the hold and
# b (v(replica) - v(hold)) into the replica, on node conductances gh and gb,
# so the loop gain is a / gh + b / gb.
proc measure {gh a gb b {lines {}}} {
    global scratch
    if {$lines eq {}} {
        set lines [bench_lines]
    }
    set path [file join $scratch loop.sp]
    set netlist {}
    lappend netlist "Loop gain of a known pair"
    lappend netlist ".subckt pair"
    lappend netlist "Ghh hold 0 hold 0 [expr {$gh - $a}]"
    lappend netlist "Ghr hold 0 replica 0 $a"
    lappend netlist "Grr replica 0 replica 0 [expr {$gb - $b}]"
    lappend netlist "Grh replica 0 hold 0 $b"
    lappend netlist ".ends pair"
    lappend netlist "XDET pair"
    lappend netlist "IPROBEH 0 xdet.hold dc 0 ac 0"
    lappend netlist "IPROBER 0 xdet.replica dc 0 ac 0"
    return [run_figure $path [join $netlist \n] $lines loop_gain {no loop gain}]
}

test known-1 {a known pair gives its loop gain} -body {
    near [measure 10e-6 2e-6 20e-6 1e-6] 0.25 1e-4
} -result 1

test known-2 {the two halves of the loop add, whichever node is stronger} -body {
    list [near [measure 10e-6 1e-6 20e-6 4e-6] 0.3 1e-4] [near [measure 20e-6 4e-6 10e-6 1e-6] 0.3 1e-4]
} -result {1 1}

test known-3 {cross terms of the other sign give a negative loop gain} -body {
    near [measure 10e-6 -2e-6 20e-6 -1e-6] -0.25 1e-4
} -result 1

test garbled-1 {a node with no conductance of its own gives no figure} -body {
    measure -10e-6 2e-6 20e-6 1e-6
} -returnCodes error -result {no loop gain}

test missing-1 {lines without the probes' second run give no figure} -body {
    set lines [lsearch -all -inline -not -glob [bench_lines] "alter iprober*"]
    measure 10e-6 2e-6 20e-6 1e-6 $lines
} -returnCodes error -result {no loop gain}

finish $scratch
