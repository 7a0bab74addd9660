# Slot sequencer constraints

current_design slot_sequencer

set clk_name clk
set clk_port_name clk
set clk_period 250.0
set clk_io_pct 0.2

# Clock
create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]
set_clock_uncertainty -setup 0.25 [get_clocks $clk_name]
set_clock_uncertainty -hold 0.05 [get_clocks $clk_name]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Ports
set io_delay [expr {$clk_period * $clk_io_pct}]
set_input_delay $io_delay -clock $clk_name [get_ports slot_1us]
set_output_delay $io_delay -clock $clk_name [all_outputs]

# RST_N, BIAS_OK and STOP change with no relation to CLK. They clear registers
# at once, and each release meets either the first stage of a synchroniser or a
# register whose D already equals its reset value, so their paths are false.
# The input delay only keeps check_setup clean.
set_input_delay $io_delay -clock $clk_name [get_ports {rst_n bias_ok stop}]
set_false_path -from [get_ports {rst_n bias_ok stop}]

# Derate cells and nets by 5 % both ways
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
