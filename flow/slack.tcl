# Routed slack and antennas at one corner

foreach name {VOUQA_ODB VOUQA_SDC VOUQA_LIB VOUQA_RCX VOUQA_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "slack.tcl: $name is not set"
  }
}

read_liberty $::env(VOUQA_LIB)
read_db $::env(VOUQA_ODB)

# Parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(VOUQA_RCX)
write_spef $::env(VOUQA_SPEF)

# The SPEF is read after the SDC, because a load set after it is timed wrongly until it is read again.
set ::clock_tree_built 1
read_sdc $::env(VOUQA_SDC)
read_spef $::env(VOUQA_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Constraints as read
check_setup -verbose
report_clock_properties
report_clock_skew

# Worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "antenna violations [check_antennas -verbose]"
