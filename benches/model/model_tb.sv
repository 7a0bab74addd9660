// Slot loop model testbench

`timescale 1ns / 1ps

module model_tb #(
    parameter real STEP_NS = 1.0,
    parameter real START_SHARE = 1.0,
    parameter real LOAD1_A = 1e-3,
    parameter real LOAD2_A = 1e-3,
    parameter real LOAD3_A = 1e-3,
    parameter real LOAD4_A = 1e-3
);

  localparam real PERIOD_NS = 250.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       bias_ok = 1'b0;
  logic       slot_1us = 1'b0;
  logic       stop = 1'b0;
  logic       clock_run = 1'b1;
  real        load1 = 0.0;
  real        load2 = 0.0;
  real        load3 = 0.0;
  real        load4 = 0.0;
  logic [3:0] sel;
  logic [3:0] on;
  logic       eq;
  logic       drive;
  logic       ready;
  real        out1;
  real        out2;
  real        out3;
  real        out4;
  real        eao;
  real        pass_current;

  real        stop_us;
  real        sample_ns;
  real        clock_off_us;
  real        clock_on_us;
  string      table_path;
  int         table_file;

  modrail_model #(
      .STEP_NS(STEP_NS),
      .START1(START_SHARE * 1.0),
      .START2(START_SHARE * 1.2),
      .START3(START_SHARE * 1.5),
      .START4(START_SHARE * 2.5),
`include "model_parameters.svh"
  ) model (
      .clk,
      .rst_n,
      .slot_1us,
      .bias_ok,
      .stop,
      .load1,
      .load2,
      .load3,
      .load4,
      .sel,
      .on,
      .eq,
      .drive,
      .ready,
      .out1,
      .out2,
      .out3,
      .out4,
      .eao,
      .pass_current
  );

  // Run the 4 MHz clock, which +clock_off_us and +clock_on_us can stop for a while
  always #(PERIOD_NS / 2) if (clock_run) clk = ~clk;

  // Raise STOP 1 us into a stop and drop it 0.5 us after the clock returns, as the missing-clock detector would
  initial begin
    if ($value$plusargs("clock_off_us=%f", clock_off_us)) begin
      if (!$value$plusargs("clock_on_us=%f", clock_on_us) || clock_on_us <= clock_off_us + 1.0)
        $fatal(1, "model_tb: +clock_off_us needs +clock_on_us more than 1 us later");
      #(clock_off_us * 1000.0) clock_run = 1'b0;
      #1000.0 stop = 1'b1;
      #((clock_on_us - clock_off_us - 1.0) * 1000.0) clock_run = 1'b1;
      #500.0 stop = 1'b0;
      $display("model_tb: clock stopped from %0.3f to %0.3f us", clock_off_us, clock_on_us);
    end
  end

  // Load each output from READY, fading out below 0.2 V as a real load would
  function automatic real load_at(input real current, input real voltage);
    real x;
    x = (voltage - 0.2) / 0.02;
    if (x > 20.0) return current;
    if (x < -20.0) return 0.0;
    return current / (1.0 + $exp(-2.0 * x));
  endfunction

  always #(10.0) begin
    if (ready) begin
      load1 = load_at(LOAD1_A, out1);
      load2 = load_at(LOAD2_A, out2);
      load3 = load_at(LOAD3_A, out3);
      load4 = load_at(LOAD4_A, out4);
    end
  end

  // Write the table and stop
  initial begin
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "model_tb: no +table=PATH");
    if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "model_tb: no +stop_us=N");
    if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 10.0;
    table_file = $fopen(table_path, "w");
    if (table_file == 0) $fatal(1, "model_tb: cannot write %s", table_path);
    $fdisplay(table_file, "time ready on1 on2 on3 on4 out1 out2 out3 out4 eao pass_current");
    $display("model_tb: running %0.1f us into %s", stop_us, table_path);

    #1000.0;
    bias_ok = 1'b1;
    rst_n = 1'b1;

    while ($realtime < stop_us * 1000.0) begin
      #(sample_ns);
      $fdisplay(table_file, "%.6e %0d %0d %0d %0d %0d %.7f %.7f %.7f %.7f %.5f %.6e", $realtime * 1e-9, ready,
                on[0], on[1], on[2], on[3], out1, out2, out3, out4, eao, pass_current);
    end
    $fclose(table_file);
    $display("model_tb: done");
    $finish;
  end

endmodule
