# Cultrim controller timing at the slow and fast corners

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(CTL_RESULTS)

# Load the routed design with both corners
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(CTL_ROOT)/flow/cultrim_ctl.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# Time the reset pins as recovery and removal
set sta_recovery_removal_checks_enabled 1

# Return the least slack of a list of paths
proc least_slack {paths} {
  set least {}
  foreach path $paths {
    set slack [get_property $path slack]
    if {$least eq {} || $slack < $least} {
      set least $slack
    }
  }
  return $least
}

# Print the worst slack of each check at each corner
foreach corner {slow fast} {
  foreach {kind delay} {setup max hold min} {
    set paths [find_timing_paths -corner $corner -path_delay $delay -group_path_count 10]
    puts "$corner $kind slack = [format %.3f [least_slack $paths]]"
  }
  foreach {kind delay} {recovery max removal min} {
    set paths [find_timing_paths -corner $corner -path_delay $delay -group_path_count 10 \
      -to [get_pins */RESET_B]]
    if {[llength $paths] == 0} {
      puts "$corner $kind paths = 0"
    } else {
      puts "$corner $kind slack = [format %.3f [least_slack $paths]]"
    }
  }
}
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops

# List the routed block's ports
foreach term [[ord::get_db_block] getBTerms] {
  puts "port [$term getName]"
}
