# Bench on a planted test bug

lassign $argv patch bench must must_not
if {$bench eq "" || $must eq ""} {
    puts stderr "usage: planted.tcl PATCH BENCH MUST-REGEXP ?MUST-NOT-REGEXP?"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
set name [file rootname [file tail $patch]]
set copy [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cultrim-$name-[pid]]
file delete -force $copy
file mkdir $copy

# Copy the sources and plant the deliberate test bug
puts "$name: copying the project to $copy"
foreach folder {cells bench benches meas trim signoff tests layout model} {
    file copy [file join $root $folder] $copy
}

# Take the drawn blocks' layouts, extracted netlists and the compiled model along
foreach folder {build/layout build/extracted build/model} {
    if {![file isdirectory [file join $root $folder]]} {
        puts stderr "$name: no $folder, run make extracted first"
        exit 1
    }
    file mkdir [file join $copy [file dirname $folder]]
    file copy [file join $root $folder] [file join $copy $folder]
}
exec patch -p1 -d $copy -i [file join $root $patch] >@ stdout

# Run the bench at tt, keeping what it printed and every log it left
puts "$name: running the $bench bench at tt"
cd $copy
catch {exec signoff sim signoff/cultrim.toml $bench --corner tt 2>@1} text
foreach log [glob -nocomplain [file join build signoff cultrim.sim.$bench spec $bench tt *.log]] {
    set handle [open $log]
    append text \n [read $handle]
    close $handle
}
file delete -force $copy
puts $text

# Require the failure that the bug must cause
if {[regexp $must $text] && ($must_not eq "" || ![regexp -line $must_not $text])} {
    puts "$name: the $bench bench failed as it must"
    puts "1 passed, 0 failed"
    exit 0
}
puts "$name: FAILED, the $bench bench did not fail as it must"
puts "0 passed, 1 failed"
exit 1
