# Trim bench on a dead resonator

set root [file dirname [file dirname [file normalize [info script]]]]
set copy [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cultrim-dead-[pid]]
file delete -force $copy
file mkdir $copy

# Copy the sources and plant the deliberate test bug
puts "dead-trim: copying the project to $copy"
foreach folder {cells bench benches meas trim signoff tests} {
    file copy [file join $root $folder] $copy
}
exec patch -p1 -d $copy -i [file join $root tests faults dead_resonator.patch] >@ stdout

# Run the trim bench at tt, which must fail on the dead resonator
puts "dead-trim: running the trim bench at tt"
cd $copy
catch {exec signoff sim signoff/cultrim.toml trim --corner tt 2>@1} output
puts $output
set log [file join $copy build signoff cultrim.sim.trim spec trim tt command.log]
if {![file exists $log]} {
    file delete -force $copy
    puts "dead-trim: FAILED, the bench left no log"
    exit 1
}
set handle [open $log]
set text [read $handle]
close $handle
file delete -force $copy
if {[regexp {trim failed: code 15 reads .* of the quiet reading} $text] && ![regexp -line {^code = } $text]} {
    puts "dead-trim: the trim refused the dead resonator"
    puts "1 passed, 0 failed"
    exit 0
}
puts "dead-trim: FAILED, the trim did not refuse the dead resonator"
puts $text
puts "0 passed, 1 failed"
exit 1
