// Sequencer logic bench

`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 250.0;
  localparam real LOAD_A = 1e-3;
  localparam real BAND = 0.025;
  localparam real RISE_V = 50e-6;
  localparam int REGULATION_FRAMES = 4;

  logic       clk = 1'b0;
  logic       clock_run = 1'b1;
  logic       rst_n;
  logic       slot_1us;
  logic       bias_ok;
  logic       stop = 1'b0;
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

  logic upset = 1'b0;
  int failures = 0;
  int checks = 0;
  int samples = 0;
  int edges = 0;
  int changes[11];
  realtime last_change[11];

  real target[4] = '{1.0, 1.2, 1.5, 2.5};

  modrail_model #(
      .START1(1.0),
      .START2(1.2),
      .START3(1.5),
      .START4(2.5)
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

  // Run the 4 MHz clock, which can be stopped at either level
  always begin
    #(PERIOD / 2);
    if (clock_run) clk = ~clk;
  end

  always @(posedge clk) edges++;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // Count every output change and flag a second change in one time step
  // A zero-width glitch is invisible to any sampled check, so each output
  // bit keeps the time of its last change.
  task automatic note_change(input int index, input string name);
    changes[index]++;
    if ($realtime > 0 && $realtime == last_change[index] && !(upset && index >= 8))
      fail($sformatf("zero-width glitch on %s", name));
    last_change[index] = $realtime;
  endtask

  always @(sel[0]) note_change(0, "sel[0]");
  always @(sel[1]) note_change(1, "sel[1]");
  always @(sel[2]) note_change(2, "sel[2]");
  always @(sel[3]) note_change(3, "sel[3]");
  always @(on[0]) note_change(4, "on[0]");
  always @(on[1]) note_change(5, "on[1]");
  always @(on[2]) note_change(6, "on[2]");
  always @(on[3]) note_change(7, "on[3]");
  always @(eq) note_change(8, "eq");
  always @(drive) note_change(9, "drive");
  always @(ready) note_change(10, "ready");

  // Check break-before-make at every output change
  // The check waits for #0 because outputs that change on one edge update in
  // an order of the simulator's choosing within the time step. While a slot
  // register is upset, a control may leave its select, DRIVE or EQ for up to one
  // period, and EQ and DRIVE may glitch, so only the unknown, two-switch and
  // READY checks apply then.
  always @(sel or on or eq or drive or ready) begin
    #0;
    if ($realtime > 0) begin
      checks++;
      if ((^{sel, on, eq, drive, ready}) === 1'bx)
        fail($sformatf("unknown output: sel %b on %b eq %b drive %b ready %b", sel, on, eq, drive, ready));
      if ($countones(on) > 1 || $countones(sel) > 1) fail($sformatf("sel %b on %b together", sel, on));
      if (!upset && (on & ~sel) != 0) fail($sformatf("on %b without its select %b", on, sel));
      if (!upset && on != 0 && (!drive || eq)) fail($sformatf("on %b with drive %b eq %b", on, drive, eq));
      if (!ready && (on != 0 || drive)) fail($sformatf("on %b drive %b while not ready", on, drive));
    end
  end

  // Watch the model's outputs at each of its steps
  // A step taken at the instant READY falls may still see the switch closed, so
  // the check starts at the second step after the fall. From then on the pass
  // current must be zero and no output may rise above its level at that step.
  realtime ready_fell_at = 0.0;
  realtime previous_sample_at = 0.0;
  realtime first_ready_at = -1.0;
  real     low_level[4];
  logic    low_armed = 1'b0;
  logic    charged_reported = 1'b0;
  logic    band_reported[4] = '{1'b0, 1'b0, 1'b0, 1'b0};

  always @(negedge ready) begin
    ready_fell_at = $realtime;
    low_armed = 1'b0;
    charged_reported = 1'b0;
  end

  always @(posedge ready) if (first_ready_at < 0) first_ready_at = $realtime;

  always @(out1 or out2 or out3 or out4 or pass_current) begin
    real level[4];
    level = '{out1, out2, out3, out4};
    samples++;

    if (ready === 1'b0 && previous_sample_at >= ready_fell_at && $realtime > previous_sample_at) begin
      if (!low_armed) begin
        foreach (level[channel]) low_level[channel] = level[channel];
        low_armed = 1'b1;
      end
      if (!charged_reported && pass_current != 0.0) begin
        fail($sformatf("pass current %g A while READY is low", pass_current));
        charged_reported = 1'b1;
      end
      foreach (level[channel])
        if (!charged_reported && level[channel] > low_level[channel] + RISE_V) begin
          fail($sformatf("OUT%0d rose from %0.6f to %0.6f V while READY is low",
                         channel + 1, low_level[channel], level[channel]));
          charged_reported = 1'b1;
        end
    end

    if (first_ready_at >= 0 && $realtime <= first_ready_at + REGULATION_FRAMES * 32 * PERIOD)
      foreach (level[channel])
        if (!band_reported[channel] && (level[channel] > target[channel] * (1.0 + BAND) ||
                                        level[channel] < target[channel] * (1.0 - BAND))) begin
          fail($sformatf("OUT%0d at %0.4f V, outside 2.5 %% of %0.2f V", channel + 1, level[channel],
                         target[channel]));
          band_reported[channel] = 1'b1;
        end

    previous_sample_at = $realtime;
  end

  // Load every output from the first READY on
  initial begin
    @(posedge ready);
    load1 = LOAD_A;
    load2 = LOAD_A;
    load3 = LOAD_A;
    load4 = LOAD_A;
  end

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

  // Follow the hold edge by edge until READY rises
  // Rising edges are counted from the call. The hold must last to the falling
  // edge after edge expected - 1, which drops SEL1 and EQ for the break, and
  // READY must rise on edge expected with slot 1 in phase A.
  task automatic expect_ready(input int expected, input string where);
    int count;
    count = 0;
    while (1) begin
      @(posedge clk or negedge clk);
      #10;
      if (clk) count++;
      if (ready === 1'b1) break;
      if (count > expected + 8) begin
        fail($sformatf("%s: READY not up after %0d edges", where, count));
        return;
      end
      if (!clk && count == expected - 1)
        expect_outputs(4'b0000, 4'b0000, 1'b0, 1'b0, 1'b0, {where, ", break before slot 1"});
      else expect_hold($sformatf("%s, hold after edge %0d", where, count));
    end
    checks++;
    if (!clk || count != expected) fail($sformatf("%s: READY on edge %0d, expected %0d", where, count, expected));
    $display("logic_tb: %s, READY on edge %0d", where, count);
  endtask

  // Check that no output rose since the reset
  real level_at_reset[4];

  task automatic expect_no_rise(input string where);
    real level[4];
    level = '{out1, out2, out3, out4};
    foreach (level[channel]) begin
      checks++;
      if (level[channel] > level_at_reset[channel] + RISE_V)
        fail($sformatf("%s: OUT%0d rose from %0.6f to %0.6f V", where, channel + 1, level_at_reset[channel],
                       level[channel]));
    end
  endtask

  int baseline[11];
  int edges_before;
  realtime released_at;

  // Stop the clock in slot 2 and raise STOP as the missing-clock detector would
  // Phase 0, 1 and 2 are A, B and C. The run enters and leaves at the start of slot 1.
  string phase_name[3] = '{"A", "B", "C"};
  int stopped_changes[11];

  task automatic stop_in_slot(input int phase, input logic level, input int periods);
    string where;
    logic [3:0] frozen_sel;
    logic [3:0] frozen_on;
    logic frozen_eq;
    where = $sformatf("STOP in phase %s of slot 2 of %0d periods, clock stopped %0s", phase_name[phase], periods,
                      level ? "high" : "low");
    $display("logic_tb: %s", where);
    check_slot(1, periods);

    // Freeze the slot in the chosen phase at the chosen clock level
    case (phase)
      0: #20;
      1: begin
        after_fall();
        #20;
      end
      default: begin
        after_rise();
        if (!level) after_fall();
        #20;
      end
    endcase
    checks++;
    if (clk !== level) fail($sformatf("%s: the clock would stop at %b", where, clk));
    clock_run = 1'b0;
    frozen_sel = (phase == 0) ? 4'b0000 : 4'b0010;
    frozen_on = (phase == 2) ? 4'b0010 : 4'b0000;
    frozen_eq = phase == 1;
    #1000 expect_outputs(frozen_sel, frozen_on, frozen_eq, phase != 0, 1'b1, {where, ", frozen"});

    // Clear at once, with no clock
    stop = 1'b1;
    #1 expect_hold({where, ", at once"});
    #10;
    checks++;
    if (pass_current != 0.0) fail($sformatf("%s: pass current %g A", where, pass_current));
    level_at_reset = '{out1, out2, out3, out4};
    foreach (changes[index]) stopped_changes[index] = changes[index];
    edges_before = edges;

    // Hold still while stopped
    #5000;
    expect_hold({where, ", 5 us later"});
    expect_no_rise(where);
    foreach (changes[index]) begin
      checks++;
      if (changes[index] != stopped_changes[index]) fail($sformatf("%s: output %0d changed while stopped", where, index));
    end
    checks++;
    if (edges != edges_before) fail($sformatf("%s: the clock ran while it was stopped", where));

    // Return through the synchroniser, STOP falling between edges a few periods after the clock
    clock_run = 1'b1;
    repeat (3) after_rise();
    expect_hold({where, ", clock back, STOP still high"});
    #37 stop = 1'b0;
    released_at = $realtime;
    expect_ready(3, {where, ", return"});
    checks++;
    if ($realtime - 10 - released_at > 3 * PERIOD)
      fail($sformatf("%s: slot 1 opened %0.1f ns after STOP fell", where, $realtime - 10 - released_at));
    check_frame(periods);
  endtask

  // Stop the clock in the power-on hold, which restarts with the release
  // The hold had not ended, so the return counts the whole hold again as a RST_N pulse in the hold does.
  task automatic stop_in_hold(input logic level, input logic mode);
    string where;
    where = $sformatf("STOP in the power-on hold, SLOT_1US %b, clock stopped %0s", mode, level ? "high" : "low");
    $display("logic_tb: %s", where);
    after_rise();
    #20 bias_ok = 1'b0;
    slot_1us = mode;
    #2000 bias_ok = 1'b1;
    repeat (40) after_rise();
    if (!level) after_fall();
    clock_run = 1'b0;
    #1000 stop = 1'b1;
    #1 expect_hold({where, ", at once"});
    foreach (changes[index]) stopped_changes[index] = changes[index];
    edges_before = edges;
    #5000;
    expect_hold({where, ", 5 us later"});
    foreach (changes[index]) begin
      checks++;
      if (changes[index] != stopped_changes[index]) fail($sformatf("%s: output %0d changed while stopped", where, index));
    end
    checks++;
    if (edges != edges_before) fail($sformatf("%s: the clock ran while it was stopped", where));
    clock_run = 1'b1;
    repeat (3) after_rise();
    #37 stop = 1'b0;
    expect_ready(97, {where, ", return"});
    check_frame(mode ? 4 : 8);
  endtask

  // Upset one slot register in one phase of a slot, and see that it heals
  // Registers 0, 1 and 2 are slot_rise, slot_fall and on_rise. On the RTL the
  // value is deposited and holds until the register's next edge. On the netlist
  // the flop outputs are forced across that edge and released 1 ns after it.
  string register_name[3] = '{"slot_rise", "slot_fall", "on_rise"};

  logic [3:0] upset_value;

  task automatic upset_register(input int register, input logic [3:0] value);
    upset_value = value;
`ifdef GATE_NETLIST
    // Bit 0 of slot_rise and slot_fall resets to one, which synthesis builds
    // from a clearing flop between inverters, so that flop holds the complement.
    case (register)
      0: begin
        force model.sequencer.\slot_rise[0]_reg .Q = ~upset_value[0];
        force model.sequencer.\slot_rise[1]_reg .Q = upset_value[1];
        force model.sequencer.\slot_rise[2]_reg .Q = upset_value[2];
        force model.sequencer.\slot_rise[3]_reg .Q = upset_value[3];
        @(posedge clk);
        #1;
        release model.sequencer.\slot_rise[0]_reg .Q;
        release model.sequencer.\slot_rise[1]_reg .Q;
        release model.sequencer.\slot_rise[2]_reg .Q;
        release model.sequencer.\slot_rise[3]_reg .Q;
      end
      1: begin
        force model.sequencer.\slot_fall[0]_reg .Q = ~upset_value[0];
        force model.sequencer.\slot_fall[1]_reg .Q = upset_value[1];
        force model.sequencer.\slot_fall[2]_reg .Q = upset_value[2];
        force model.sequencer.\slot_fall[3]_reg .Q = upset_value[3];
        @(negedge clk);
        #1;
        release model.sequencer.\slot_fall[0]_reg .Q;
        release model.sequencer.\slot_fall[1]_reg .Q;
        release model.sequencer.\slot_fall[2]_reg .Q;
        release model.sequencer.\slot_fall[3]_reg .Q;
      end
      default: begin
        force model.sequencer.\on_rise[0]_reg .Q = upset_value[0];
        force model.sequencer.\on_rise[1]_reg .Q = upset_value[1];
        force model.sequencer.\on_rise[2]_reg .Q = upset_value[2];
        force model.sequencer.\on_rise[3]_reg .Q = upset_value[3];
        @(posedge clk);
        #1;
        release model.sequencer.\on_rise[0]_reg .Q;
        release model.sequencer.\on_rise[1]_reg .Q;
        release model.sequencer.\on_rise[2]_reg .Q;
        release model.sequencer.\on_rise[3]_reg .Q;
      end
    endcase
`else
    case (register)
      0: begin
        force model.sequencer.slot_rise = upset_value;
        release model.sequencer.slot_rise;
      end
      1: begin
        force model.sequencer.slot_fall = upset_value;
        release model.sequencer.slot_fall;
      end
      default: begin
        force model.sequencer.on_rise = upset_value;
        release model.sequencer.on_rise;
      end
    endcase
`endif
  endtask

  // Enter 10 ns after the edge that opens the slot, leave 10 ns after the next slot opens
  task automatic upset_slot(input int channel, input int register, input logic [3:0] value, input int phase,
                            input int periods);
    realtime opened_at;
    logic [3:0] here;
    logic [3:0] previous;
    logic [3:0] rise_value;
    logic [3:0] fall_value;
    logic [3:0] on_value;
    opened_at = $realtime - 10;
    here = 4'b0001 << (channel - 1);
    previous = 4'b0001 << ((channel + 2) % 4);
    case (phase)
      0: begin
        #20;
        rise_value = here;
        fall_value = previous;
        on_value = 4'b0000;
      end
      1: begin
        after_fall();
        #20;
        rise_value = here;
        fall_value = here;
        on_value = 4'b0000;
      end
      default: begin
        after_rise();
        #20;
        rise_value = here;
        fall_value = here;
        on_value = here;
      end
    endcase
    case (register)
      0: rise_value = value;
      1: fall_value = value;
      default: on_value = value;
    endcase

    // Upset, and check that the outputs follow the upset register
    upset = 1'b1;
    fork
      upset_register(register, value);
      begin
        #0.5;
        checks++;
        if (sel !== (rise_value & fall_value) || on !== (on_value & fall_value))
          fail($sformatf("%s %b in phase %s of slot %0d did not reach the outputs: sel %b on %b", register_name[register],
                         value, phase_name[phase], channel, sel, on));
      end
    join
    #(opened_at + periods * PERIOD + 10 - $realtime);
    upset = 1'b0;
  endtask

  task automatic upset_cases(input int periods);
    int channel;
    int cases;
    channel = 1;
    cases = 0;
    for (int register = 0; register < 3; register++)
      for (int value = 0; value < 16; value++)
        if ($countones(4'(value)) != 1) begin
          upset_slot(channel, register, 4'(value), (cases + register) % 3, periods);
          for (int slot = 1; slot <= 4; slot++) check_slot((channel + slot - 1) % 4 + 1, periods);
          channel = channel % 4 + 1;
          cases++;
        end
    for (int slot = channel; slot <= 4 && channel != 1; slot++) check_slot(slot, periods);
    $display("logic_tb: %0d upsets of the slot registers, %0d checks so far", cases, checks);
  endtask

  initial begin
    $display("logic_tb: power-on hold");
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
    expect_ready(97, "power-on");
    check_frame(8);

    // Step three frames of 2 us slots and count the output changes of the last two
    check_frame(8);
    foreach (changes[index]) baseline[index] = changes[index];
    check_frame(8);
    check_frame(8);
    for (int index = 0; index < 4; index++) begin
      checks += 2;
      if (changes[index] - baseline[index] != 4)
        fail($sformatf("sel[%0d] changed %0d times in two frames", index, changes[index] - baseline[index]));
      if (changes[index + 4] - baseline[index + 4] != 4)
        fail($sformatf("on[%0d] changed %0d times in two frames", index, changes[index + 4] - baseline[index + 4]));
    end
    checks += 3;
    if (changes[8] - baseline[8] != 16) fail($sformatf("eq changed %0d times in two frames", changes[8] - baseline[8]));
    if (changes[9] - baseline[9] != 16) fail($sformatf("drive changed %0d times in two frames", changes[9] - baseline[9]));
    if (changes[10] != baseline[10]) fail("ready changed while cycling");
    $display("logic_tb: four frames of 2 us slots, %0d checks so far", checks);

    // Change SLOT_1US in slot 2, both ways, and see it taken at the next frame
    $display("logic_tb: SLOT_1US changed in mid-frame");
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

    // Change it again in slot 4, more than two periods before the frame ends
    for (int slot = 1; slot <= 3; slot++) check_slot(slot, 8);
    fork
      check_slot(4, 8);
      #(2 * PERIOD + 30) slot_1us = 1'b1;
    join
    check_frame(4);
    for (int slot = 1; slot <= 3; slot++) check_slot(slot, 4);
    fork
      check_slot(4, 4);
      #(PERIOD + 30) slot_1us = 1'b0;
    join
    check_frame(8);

    // Pulse RST_N for 1 us in phase C of channel 2
    $display("logic_tb: 1 us RST_N pulse in phase C");
    check_slot(1, 8);
    after_rise();
    after_rise();
    #47 rst_n = 1'b0;
    #1 expect_hold("at once after RST_N falls");
    #999 rst_n = 1'b1;
    released_at = $realtime;
    expect_hold("RST_N just released");
    expect_ready(3, "warm reset");
    checks++;
    if ($realtime - 10 - released_at > 3 * PERIOD)
      fail($sformatf("slot 1 opened %0.1f ns after the release", $realtime - 10 - released_at));
    $display("logic_tb: slot 1 opened %0.1f ns after the release", $realtime - 10 - released_at);
    check_frame(8);
    check_frame(8);

    // Stop the clock high and low in phase C, and reset while it is stopped
    for (int level = 1; level >= 0; level--) begin
      $display("logic_tb: clock stopped %0s, RST_N pulsed", level ? "high" : "low");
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
      edges_before = edges;
      rst_n = 1'b0;
      #1 expect_hold("RST_N low with the clock stopped");
      #10;
      checks++;
      if (pass_current != 0.0) fail($sformatf("pass current %g A after RST_N with the clock stopped", pass_current));
      level_at_reset = '{out1, out2, out3, out4};
      #300 rst_n = 1'b1;
      #2000 expect_hold("released with the clock stopped");
      expect_no_rise("clock stopped after RST_N");
      checks++;
      if (edges != edges_before) fail("the clock ran while it was stopped");
      clock_run = 1'b1;
      expect_ready(3, "clock restarted");
      check_frame(8);
    end

    // Pulse RST_N for 40 ns between edges, shorter than the clock high time
    $display("logic_tb: 40 ns RST_N pulse");
    check_slot(1, 8);
    after_rise();
    #30 rst_n = 1'b0;
    #1 expect_hold("at once after a short RST_N pulse");
    #39 rst_n = 1'b1;
    expect_ready(3, "short RST_N pulse");
    check_frame(8);

    // Drop BIAS_OK in mid-frame and raise it again
    $display("logic_tb: BIAS_OK low in mid-frame repeats the hold");
    check_slot(1, 8);
    check_slot(2, 8);
    after_rise();
    #20 bias_ok = 1'b0;
    #1 expect_hold("at once after BIAS_OK falls");
    #2000 bias_ok = 1'b1;
    expect_ready(97, "BIAS_OK raised again");
    check_frame(8);

    // Drop it once more, then reset during the repeated hold
    $display("logic_tb: RST_N pulse in the repeated hold");
    check_slot(1, 8);
    after_rise();
    #20 bias_ok = 1'b0;
    #1 expect_hold("at once after BIAS_OK falls");
    #2000 bias_ok = 1'b1;
    repeat (50) after_rise();
    expect_hold("hold, 50 edges after BIAS_OK");
    #20 rst_n = 1'b0;
    #300 rst_n = 1'b1;
    expect_ready(97, "RST_N released in the hold");
    check_frame(8);

    // Stop the clock in each phase, with 2 us and then 1 us slots
    for (int phase = 0; phase < 3; phase++) stop_in_slot(phase, phase != 1, 8);
    stop_in_slot(2, 1'b0, 8);
    check_slot(1, 8);
    fork
      check_slot(2, 8);
      #300 slot_1us = 1'b1;
    join
    check_slot(3, 8);
    check_slot(4, 8);
    check_frame(4);
    for (int phase = 0; phase < 3; phase++) stop_in_slot(phase, phase != 1, 4);
    stop_in_slot(2, 1'b0, 4);

    // Upset every slot register with each value that is not one-hot, the phase turning from case to case
    $display("logic_tb: slot register upsets");
    upset_cases(4);

    // Stop the clock in the power-on hold, with 1 us and then 2 us slots
    stop_in_hold(1'b1, 1'b1);
    stop_in_hold(1'b0, 1'b0);

    checks++;
    if (checks < 1000) fail($sformatf("only %0d checks made", checks));
    $display("logic_tb: %0d checks of the outputs, %0d samples of the model", checks, samples);
    $display("logic.failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #4ms;
    $display("FAIL at %0.1f ns: time-out", $realtime);
    $finish;
  end

endmodule
