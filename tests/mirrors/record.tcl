# Simple-mirror DAC record

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set lengths {2 8 16}
set corners {tt ss_cold ff_hot}

# Run the dac bench on each variant. A missed limit is recorded, and only a
# run that prints no saturation voltage fails.
set failed 0
set rows {}
foreach length $lengths {
    set row [list $length]
    foreach corner $corners {
        puts "simple-mirrors: L = $length um at $corner"
        catch {exec signoff sim tests/mirrors/mirrors.toml -D length=$length dac --corner $corner 2>@1} output
        if {[regexp -line "^dac $corner: .*\\mvsat_mv=(\[-+0-9.eE\]+)" $output -> vsat] && [string is double -strict $vsat]} {
            lappend row [format %.1f $vsat]
        } else {
            puts $output
            puts "simple-mirrors: no saturation voltage for L = $length um at $corner"
            lappend row -
            incr failed
        }
    }
    lappend rows $row
}

# Print the table
puts [format "%-8s %10s %10s %10s" "L (um)" {*}$corners]
foreach row $rows {
    puts [format "%-8s %10s %10s %10s" {*}$row]
}
if {$failed} {
    puts "simple-mirrors: $failed runs gave no figure"
    exit 1
}
puts "simple-mirrors: every run gave a figure (a record, the 150 mV limit is not applied)"
