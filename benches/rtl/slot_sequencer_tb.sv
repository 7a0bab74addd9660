// Slot sequencer testbench

`timescale 1ns / 1ps

module slot_sequencer_tb;

  localparam real PERIOD = 250.0;

  logic       clk = 1'b0;
  logic       clock_run = 1'b1;
  logic       rst_n;
  logic       slot_1us;
  logic       bias_ok;
  logic [3:0] sel;
  logic [3:0] on;
  logic       eq;
  logic       drive;
  logic       ready;

  int failures = 0;
  int checks = 0;
  int edges = 0;
  int changes[11];

  slot_sequencer dut (
      .clk,
      .rst_n,
      .slot_1us,
      .bias_ok,
      .sel,
      .on,
      .eq,
      .drive,
      .ready
  );

  // Run the 4 MHz clock, which can be stopped at either level
  always begin
    #(PERIOD / 2);
    if (clock_run) clk = ~clk;
  end

  always @(posedge clk) edges++;

  // Count every output change, so that a glitch of zero width shows up too
  always @(sel[0]) changes[0]++;
  always @(sel[1]) changes[1]++;
  always @(sel[2]) changes[2]++;
  always @(sel[3]) changes[3]++;
  always @(on[0]) changes[4]++;
  always @(on[1]) changes[5]++;
  always @(on[2]) changes[6]++;
  always @(on[3]) changes[7]++;
  always @(eq) changes[8]++;
  always @(drive) changes[9]++;
  always @(ready) changes[10]++;

  // Never two switches or two selects at once, and no switch without its select
  always @(sel or on or eq or drive or ready) begin
    #0;
    if ($countones(on) > 1 || $countones(sel) > 1) fail($sformatf("sel %b on %b together", sel, on));
    if ((on & ~sel) != 0) fail($sformatf("on %b without its select %b", on, sel));
    if (on != 0 && (!drive || eq)) fail($sformatf("on %b with drive %b eq %b", on, drive, eq));
    if (!ready && (on != 0 || drive)) fail($sformatf("on %b drive %b while not ready", on, drive));
  end

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  task automatic expect_outputs(input logic [3:0] sel_want, input logic [3:0] on_want,
                                input logic eq_want, input logic drive_want,
                                input logic ready_want, input string where);
    checks++;
    if (sel !== sel_want || on !== on_want || eq !== eq_want || drive !== drive_want || ready !== ready_want)
      fail($sformatf("%s: sel %b on %b eq %b drive %b ready %b, expected %b %b %b %b %b",
                     where, sel, on, eq, drive, ready, sel_want, on_want, eq_want, drive_want, ready_want));
  endtask

  task automatic expect_hold(input string where);
    expect_outputs(4'b0001, 4'b0000, 1'b1, 1'b0, 1'b0, where);
  endtask

  task automatic after_rise();
    @(posedge clk);
    #10;
  endtask

  task automatic after_fall();
    @(negedge clk);
    #10;
  endtask

  // Check one slot, entered 10 ns after the rising edge that opens it
  task automatic check_slot(input int channel, input int periods);
    logic [3:0] onehot;
    string where;
    onehot = 4'b0001 << (channel - 1);
    where = $sformatf("slot %0d of %0d periods", channel, periods);
    expect_outputs(4'b0000, 4'b0000, 1'b0, 1'b0, 1'b1, {where, ", phase A"});
    after_fall();
    expect_outputs(onehot, 4'b0000, 1'b1, 1'b1, 1'b1, {where, ", phase B"});
    for (int period = 1; period < periods; period++) begin
      after_rise();
      expect_outputs(onehot, onehot, 1'b0, 1'b1, 1'b1, {where, ", phase C"});
      after_fall();
      expect_outputs(onehot, onehot, 1'b0, 1'b1, 1'b1, {where, ", phase C"});
    end
    after_rise();
  endtask

  task automatic check_frame(input int periods);
    for (int channel = 1; channel <= 4; channel++) check_slot(channel, periods);
  endtask

  // Wait for READY, checking the hold and the break before slot 1
  // Returns the rising edges counted from the call.
  task automatic wait_ready(input int limit, output int count);
    int start_edges;
    start_edges = edges;
    count = 0;
    while (!ready) begin
      if (edges - start_edges > limit) begin
        fail($sformatf("READY not up after %0d edges", limit));
        return;
      end
      @(posedge clk or negedge clk);
      #10;
      if (ready) break;
      if (clk) expect_hold("hold, after a rising edge");
      else if (sel == 4'b0000) expect_outputs(4'b0000, 4'b0000, 1'b0, 1'b0, 1'b0, "break before slot 1");
      else expect_hold("hold, after a falling edge");
    end
    count = edges - start_edges;
    expect_outputs(4'b0000, 4'b0000, 1'b0, 1'b0, 1'b1, "slot 1 opens in phase A");
  endtask

  int count;
  int baseline[11];
  realtime released_at;

  initial begin
    $display("slot_sequencer_tb: power-on hold");
    rst_n = 1'b0;
    bias_ok = 1'b0;
    slot_1us = 1'b0;
    #1;
    expect_hold("power-on, no clock edge yet");

    // Release RST_N and BIAS_OK at unequal times between edges
    #299 rst_n = 1'b1;
    repeat (4) after_rise();
    expect_hold("RST_N high, BIAS_OK low");
    #37 bias_ok = 1'b1;
    wait_ready(120, count);
    if (count != 97) fail($sformatf("READY on edge %0d after BIAS_OK, expected 97", count));
    $display("slot_sequencer_tb: READY on edge %0d after BIAS_OK and RST_N", count);

    // Step three frames of 2 us slots and count the output changes of the last two
    check_frame(8);
    foreach (changes[index]) baseline[index] = changes[index];
    check_frame(8);
    check_frame(8);
    for (int index = 0; index < 4; index++)
      if (changes[index] - baseline[index] != 4) fail($sformatf("sel[%0d] changed %0d times in two frames", index, changes[index] - baseline[index]));
    for (int index = 4; index < 8; index++)
      if (changes[index] - baseline[index] != 4) fail($sformatf("on[%0d] changed %0d times in two frames", index - 4, changes[index] - baseline[index]));
    if (changes[8] - baseline[8] != 16) fail($sformatf("eq changed %0d times in two frames", changes[8] - baseline[8]));
    if (changes[9] - baseline[9] != 16) fail($sformatf("drive changed %0d times in two frames", changes[9] - baseline[9]));
    $display("slot_sequencer_tb: three frames of 2 us slots, %0d checks so far", checks);

    // Change SLOT_1US in mid-frame, both ways, and see it taken at the next frame
    $display("slot_sequencer_tb: SLOT_1US taken at the start of a frame");
    check_slot(1, 8);
    fork
      check_slot(2, 8);
      #300 slot_1us = 1'b1;
    join
    check_slot(3, 8);
    check_slot(4, 8);
    check_frame(4);
    check_slot(1, 4);
    fork
      check_slot(2, 4);
      #60 slot_1us = 1'b0;
    join
    check_slot(3, 4);
    check_slot(4, 4);
    check_frame(8);

    // Pulse RST_N for 1 us in phase C of channel 2
    $display("slot_sequencer_tb: 1 us RST_N pulse in phase C");
    check_slot(1, 8);
    after_rise();
    after_rise();
    #47 rst_n = 1'b0;
    #1 expect_hold("at once after RST_N falls");
    #1000 rst_n = 1'b1;
    released_at = $realtime;
    expect_hold("RST_N just released");
    wait_ready(6, count);
    if ($realtime - 10 - released_at > 3 * PERIOD)
      fail($sformatf("slot 1 opened %0.1f ns after the release", $realtime - 10 - released_at));
    $display("slot_sequencer_tb: slot 1 opened %0.1f ns after the release", $realtime - 10 - released_at);
    check_frame(8);
    check_frame(8);

    // Stop the clock high and low in phase C, and reset while it is stopped
    for (int level = 1; level >= 0; level--) begin
      $display("slot_sequencer_tb: clock stopped %s, RST_N pulsed", level ? "high" : "low");
      check_slot(1, 8);
      check_slot(2, 8);
      after_rise();
      after_rise();
      if (level) begin
        #10 clock_run = 1'b0;
      end else begin
        after_fall();
        clock_run = 1'b0;
      end
      #2000;
      expect_outputs(4'b0100, 4'b0100, 1'b0, 1'b1, 1'b1, "clock stopped in phase C of channel 3");
      rst_n = 1'b0;
      #1 expect_hold("RST_N low with the clock stopped");
      #300 rst_n = 1'b1;
      #2000 expect_hold("released with the clock stopped");
      released_at = $realtime;
      clock_run = 1'b1;
      wait_ready(6, count);
      if ($realtime - 10 - released_at > 3 * PERIOD + PERIOD / 2)
        fail($sformatf("slot 1 opened %0.1f ns after the clock restarted", $realtime - 10 - released_at));
      check_frame(8);
    end

    // Pulse RST_N for 40 ns between edges, shorter than the clock high time
    $display("slot_sequencer_tb: 40 ns RST_N pulse");
    check_slot(1, 8);
    after_rise();
    #30 rst_n = 1'b0;
    #1 expect_hold("at once after a short RST_N pulse");
    #39 rst_n = 1'b1;
    wait_ready(6, count);
    check_frame(8);

    // Drop BIAS_OK while running, then reset during the repeated hold
    $display("slot_sequencer_tb: BIAS_OK low repeats the hold");
    check_slot(1, 8);
    after_rise();
    #20 bias_ok = 1'b0;
    #1 expect_hold("at once after BIAS_OK falls");
    #2000 bias_ok = 1'b1;
    repeat (50) after_rise();
    expect_hold("hold, 50 edges after BIAS_OK");
    #20 rst_n = 1'b0;
    #300 rst_n = 1'b1;
    wait_ready(120, count);
    if (count != 97) fail($sformatf("READY on edge %0d after RST_N in the hold, expected 97", count));
    check_frame(8);

    $display("slot_sequencer_tb: %0d checks, %0d failures", checks, failures);
    if (failures == 0 && checks > 500) $display("PASS");
    else $display("FAIL");
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #1ms;
    $display("FAIL: time-out");
    $finish;
  end

endmodule
