// Routed sequencer activity

`timescale 1ns / 1ps

module power_tb;

  localparam real PERIOD = 250.0;
  localparam int FRAME_CYCLES = 32;
  localparam int WINDOW_FRAMES = 4;
  localparam realtime HOLD_START = 5000.0;
  localparam realtime HOLD_STOP = 20000.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       bias_ok = 1'b0;
  logic       stop = 1'b0;
  logic       slot_1us = 1'b0;
  logic [3:0] sel;
  logic [3:0] on;
  logic       eq;
  logic       drive;
  logic       ready;

  logic       window_end = 1'b0;
  string      window;
  string      vcd_file;
  realtime    ready_time;
  int         failures = 0;
  int         sel_changes = 0;
  int         sel_seen[4] = '{0, 0, 0, 0};

  slot_sequencer sequencer (
      .clk,
      .rst_n,
      .slot_1us,
      .bias_ok,
      .stop,
      .sel,
      .on,
      .eq,
      .drive,
      .ready
  );

  // Switch the clock at the middle of each 2 ns edge
  // The edges start at 125 ns and 250 ns of each period, as in the sequencer
  // block bench, so the clock changes at 126 ns and 251 ns.
  initial begin
    #126;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Release the reset and the bias as the block bench does
  initial begin
    #301 rst_n = 1'b1;
    #200 bias_ok = 1'b1;
  end

  always @(sel) begin
    sel_changes++;
    for (int index = 0; index < 4; index++) if (sel[index]) sel_seen[index]++;
  end

  task automatic fail(input string message);
    $display("power_tb: error: %s", message);
    failures++;
  endtask

  // Dump the cell pins of the sequencer over one window
  // Depth 2 takes the block's ports and every cell's ports. The end marker lies
  // outside the scope that the power analysis reads, and only gives the file its
  // last time stamp.
  task automatic dump_window(input realtime length);
    $display("power_tb: dumping %s from %0.1f ns for %0.1f ns", window, $realtime, length);
    $dumpfile(vcd_file);
    $dumpvars(2, sequencer);
    $dumpvars(0, window_end);
    #(length);
    window_end = 1'b1;
    $dumpflush;
  endtask

  initial begin
    if (!$value$plusargs("window=%s", window)) window = "hold";
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "power.vcd";

    // Take the hold window of the sequencer block bench, 5 to 20 us
    if (window == "hold") begin
      #(HOLD_START);
      dump_window(HOLD_STOP - HOLD_START);
      if (ready !== 1'b0) fail("READY rose inside the hold window");
      if (sel !== 4'b0001 || eq !== 1'b1) fail($sformatf("hold outputs sel %b eq %b", sel, eq));
    end else if (window == "frames") begin
      // Start one frame after READY, away from any clock edge
      @(posedge ready);
      ready_time = $realtime;
      $display("power_tb: READY at %0.1f ns, %0.1f periods after BIAS_OK", ready_time,
               (ready_time - 501.0) / PERIOD);
      #(FRAME_CYCLES * PERIOD + 10.0);
      sel_changes = 0;
      sel_seen = '{0, 0, 0, 0};
      dump_window(WINDOW_FRAMES * FRAME_CYCLES * PERIOD);
      if (ready !== 1'b1) fail("READY fell inside the frame window");
      if (sel_changes < 4 * WINDOW_FRAMES) fail($sformatf("SEL changed only %0d times", sel_changes));
      for (int index = 0; index < 4; index++)
        if (sel_seen[index] < WINDOW_FRAMES) fail($sformatf("SEL%0d opened %0d times", index + 1, sel_seen[index]));
    end else begin
      fail($sformatf("unknown window %s", window));
    end

    $display("power_tb: window %s ends at %0.1f ns", window, $realtime);
    $display("power_tb.failures = %0d", failures);
    $finish;
  end

  // Stop a run that never reaches its window
  initial begin
    #200000;
    fail("the run timed out");
    $display("power_tb.failures = %0d", failures);
    $finish;
  end

endmodule
