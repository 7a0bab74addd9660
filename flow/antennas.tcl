# Antenna check of the routed sequencer

foreach name {FLOW_ODB FLOW_ANTENNA_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "Error: $name is not set"
    exit 1
  }
}

read_db $::env(FLOW_ODB)
check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)
