foreach name {ODB SDC SPEF LIBERTY} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    puts stderr "check: $name is missing"
    exit 2
  }
}

# DESIGN AT ONE CORNER
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# UNTIMED ENDPOINTS
# A register input tied to a constant (rrl_reset's D) has no path, so it is not counted.
proc tied { pin } {
  foreach driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == output"] {
    if { [string match *conb* [get_property [get_cells -of_objects $driver] ref_name]] } {
      return 1
    }
  }
  return 0
}

set untimed 0
foreach pin [concat [all_registers -data_pins] [all_registers -async_pins]] {
  if { ([get_property $pin slack_max] eq "INF" || [get_property $pin slack_min] eq "INF") && ![tied $pin] } {
    puts "untimed [get_full_name $pin]"
    incr untimed
  }
}
foreach port [all_outputs] {
  if { [get_property $port slack_max] eq "INF" || [get_property $port slack_min] eq "INF" } {
    puts "untimed [get_full_name $port]"
    incr untimed
  }
}

# WORST PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "untimed_endpoints = $untimed"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "antenna_nets = [check_antennas]"
