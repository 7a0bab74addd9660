# Routed sequencer timing at one corner

foreach name {FLOW_CORNER FLOW_LIBS FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_PATHS} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "Error: $name is not set"
    exit 1
  }
}
puts "corner $::env(FLOW_CORNER)"

# Load the one corner
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Set the derate again here, so that the figures never rest on the SDC alone
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Report
report_units
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Keep the worst paths of each group
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 > $::env(FLOW_PATHS)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 >> $::env(FLOW_PATHS)
