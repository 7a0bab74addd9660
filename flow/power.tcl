# Sequencer power from simulated activity

foreach name {POWER_LIB POWER_SDC POWER_VCD POWER_SCOPE POWER_JSON} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "Error: $name is not set"
    exit 1
  }
}

# Load the routed block, or a netlist without wires
read_liberty $::env(POWER_LIB)
if { [info exists ::env(POWER_ODB)] && $::env(POWER_ODB) != "" } {
  read_db $::env(POWER_ODB)
} elseif { [info exists ::env(POWER_NETLIST)] && $::env(POWER_NETLIST) != "" } {
  foreach lef $::env(POWER_LEF) {
    read_lef $lef
  }
  read_verilog $::env(POWER_NETLIST)
  link_design slot_sequencer
} else {
  puts "Error: neither POWER_ODB nor POWER_NETLIST is set"
  exit 1
}
read_sdc $::env(POWER_SDC)
if { [info exists ::env(POWER_SPEF)] && $::env(POWER_SPEF) != "" } {
  read_spef $::env(POWER_SPEF)
  set_propagated_clock [all_clocks]
}

# Annotate the simulated activity
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation

# Report, with each cell pin's internal power terms in the log
sta::set_debug power 2
report_power -digits 6
sta::set_debug power 0
report_power -digits 6 -format json > $::env(POWER_JSON)
