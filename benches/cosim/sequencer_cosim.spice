* Sequencer co-simulation
.subckt sequencer_cosim VDD VSS CLK RST_N SLOT_1US BIAS_OK STOP SEL1 SEL2 SEL3 SEL4 ON1 ON2 ON3 ON4 EQ DRIVE READY

* Receive the inputs on stdcell buffers
xrx_clk clk_rx CLK VDD VSS sg13g2_buf_1
xrx_rst rst_rx RST_N VDD VSS sg13g2_buf_1
xrx_mode mode_rx SLOT_1US VDD VSS sg13g2_buf_1
xrx_bias bias_rx BIAS_OK VDD VSS sg13g2_buf_1
xrx_stop stop_rx STOP VDD VSS sg13g2_buf_1
aadc [clk_rx rst_rx mode_rx bias_rx stop_rx] [d_clk d_rst d_mode d_bias d_stop] cosim_adc

* Run the RTL, whose vectors map most significant bit first
* The bench includes the model cosim_rtl from benches/cosim/rtl_product.spice or rtl_frame.spice.
artl [d_stop d_bias d_mode d_rst d_clk] [d_ready d_drive d_eq d_on4 d_on3 d_on2 d_on1 d_sel4 d_sel3 d_sel2 d_sel1] cosim_rtl

* Drive the outputs from stdcell buffers, as the synthesised netlist would
adac [d_sel1 d_sel2 d_sel3 d_sel4 d_on1 d_on2 d_on3 d_on4 d_eq d_drive d_ready] [a_sel1 a_sel2 a_sel3 a_sel4 a_on1 a_on2 a_on3 a_on4 a_eq a_drive a_ready] cosim_dac
xtx_sel1 SEL1 a_sel1 VDD VSS sg13g2_buf_1
xtx_sel2 SEL2 a_sel2 VDD VSS sg13g2_buf_1
xtx_sel3 SEL3 a_sel3 VDD VSS sg13g2_buf_1
xtx_sel4 SEL4 a_sel4 VDD VSS sg13g2_buf_1
xtx_on1 ON1 a_on1 VDD VSS sg13g2_buf_1
xtx_on2 ON2 a_on2 VDD VSS sg13g2_buf_1
xtx_on3 ON3 a_on3 VDD VSS sg13g2_buf_1
xtx_on4 ON4 a_on4 VDD VSS sg13g2_buf_1
xtx_eq EQ a_eq VDD VSS sg13g2_buf_1
xtx_drive DRIVE a_drive VDD VSS sg13g2_buf_1
xtx_ready READY a_ready VDD VSS sg13g2_buf_1

.model cosim_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model cosim_dac dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=0.1n t_fall=0.1n input_load=1e-15)
.ends sequencer_cosim
