// Sequencer reset from power-up

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 250.0;
  localparam int SCENARIOS = 6;
  localparam realtime RESET_AT = 100.0;
  localparam realtime RELEASE_AT = 1100.0;
  localparam realtime CLOCK_AT = 2000.0;
  localparam realtime WARM_AT = 30000.0;
  localparam realtime WARM_RELEASE_AT = 31000.0;
  localparam realtime END_AT = 40000.0;

  // Scenario order: power-on reset with and without RST_N, each with the clock running,
  // stopped low and stopped high, then a warm reset on RST_N alone in every scenario.
  // BIAS_OK is low during every power-up, because its VDDD inverter has sg13_hv devices
  // whose threshold lies above the supply at which the stdcell flops work.
`ifdef WITHOUT_POWER_ON
  // Power-up with BIAS_OK already high and RST_N as the only reset, outside that order
  string name[SCENARIOS] = '{
      "RST_N low without power-on reset, clock running",
      "RST_N low without power-on reset, clock stopped low",
      "RST_N low without power-on reset, clock stopped high",
      "RST_N low without power-on reset, clock running",
      "RST_N low without power-on reset, clock stopped low",
      "RST_N low without power-on reset, clock stopped high"
  };
  localparam logic [SCENARIOS-1:0] POWER_ON = 6'b000000;
  localparam logic [SCENARIOS-1:0] RESET_LOW = 6'b111111;
`else
  string name[SCENARIOS] = '{
      "BIAS_OK and RST_N low, clock running",
      "BIAS_OK and RST_N low, clock stopped low",
      "BIAS_OK and RST_N low, clock stopped high",
      "BIAS_OK low, clock running",
      "BIAS_OK low, clock stopped low",
      "BIAS_OK low, clock stopped high"
  };
  localparam logic [SCENARIOS-1:0] POWER_ON = 6'b111111;
  localparam logic [SCENARIOS-1:0] RESET_LOW = 6'b000111;
`endif

  logic [SCENARIOS-1:0] clk = 6'b100100;
  logic [SCENARIOS-1:0] clock_run = 6'b001001;
  logic [SCENARIOS-1:0] rst_n = '1;
  logic [SCENARIOS-1:0] bias_ok = '1;
  logic                 armed = 1'b0;

  logic [10:0] seen[SCENARIOS];
  realtime     ready_at[SCENARIOS];
  int          unknowns = 0;

  // Record each output bit the first time it is x or z after the reset
  task automatic note(input int index, input logic [10:0] value);
    if (!armed) return;
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if ((value[bit_index] === 1'bx || value[bit_index] === 1'bz) && !seen[index][bit_index]) begin
        seen[index][bit_index] = 1'b1;
        unknowns++;
        $display("UNKNOWN at %0.1f ns: %0s, %0s is %b", $realtime, name[index], output_name(bit_index),
                 value[bit_index]);
      end
  endtask

  function automatic string output_name(input int bit_index);
    if (bit_index >= 7) return $sformatf("sel[%0d]", bit_index - 7);
    if (bit_index >= 3) return $sformatf("on[%0d]", bit_index - 3);
    if (bit_index == 2) return "eq";
    if (bit_index == 1) return "drive";
    return "ready";
  endfunction

  for (genvar index = 0; index < SCENARIOS; index++) begin : scenario
    logic [3:0] sel;
    logic [3:0] on;
    logic       eq;
    logic       drive;
    logic       ready;

    slot_sequencer dut (
        .clk(clk[index]),
        .rst_n(rst_n[index]),
        .slot_1us(1'b0),
        .bias_ok(bias_ok[index]),
        .stop(1'b0),
        .sel,
        .on,
        .eq,
        .drive,
        .ready
    );

    always @(sel or on or eq or drive or ready or armed) note(index, {sel, on, eq, drive, ready});

    always @(ready) if (armed && ready === 1'b1 && ready_at[index] < 0) ready_at[index] = $realtime;
  end

  // Run each clock that is not stopped
  always begin
    #(PERIOD / 2);
    clk = clk ^ clock_run;
  end

  initial begin
    foreach (seen[index]) begin
      seen[index] = '0;
      ready_at[index] = -1.0;
    end
    $display("reset_tb: power-up with every flop unknown");

    // Assert the resets, and count from 1 ps later
    #(RESET_AT);
    rst_n = ~RESET_LOW;
    bias_ok = ~POWER_ON;
    #0.001 armed = 1'b1;

    #(RELEASE_AT - RESET_AT - 0.001);
    rst_n = '1;
    bias_ok = '1;
    $display("reset_tb: resets released at %0.1f ns", $realtime);

    #(CLOCK_AT - RELEASE_AT);
    clock_run = '1;
    $display("reset_tb: every clock running from %0.1f ns", $realtime);

    // Apply a warm reset on RST_N alone, with every clock running
    #(WARM_AT - CLOCK_AT);
    rst_n = '0;
    foreach (ready_at[index]) ready_at[index] = -1.0;
    $display("reset_tb: warm reset from %0.1f ns", $realtime);
    #(WARM_RELEASE_AT - WARM_AT);
    rst_n = '1;

    #(END_AT - WARM_RELEASE_AT);
    foreach (name[index]) begin
      if (ready_at[index] < 0)
        $display("reset_tb: %0s: %0d unknown outputs, READY not up by %0.1f ns", name[index],
                 $countones(seen[index]), $realtime);
      else
        $display("reset_tb: %0s: %0d unknown outputs, READY at %0.1f ns", name[index],
                 $countones(seen[index]), ready_at[index]);
    end
    $display("reset_tb: %0d unknown outputs after reset", unknowns);
    $finish;
  end

endmodule
