// Slot sequencer

`timescale 1ns / 1ps

module slot_sequencer #(
    parameter int HOLD_CYCLES = 96
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       slot_1us,
    input  logic       bias_ok,
    input  logic       stop,
    output logic [3:0] sel,
    output logic [3:0] on,
    output logic       eq,
    output logic       drive,
    output logic       ready
);

  // The counter starts on the edge after the release, and slot 1 opens one
  // edge after it stops, so READY rises on edge HOLD_CYCLES + 1.
  localparam int HOLD_LAST = HOLD_CYCLES - 3;

  // Refuse a hold count that the 7-bit counter would wrap past
  if (HOLD_CYCLES < 3 || HOLD_CYCLES > 130) begin : hold_range
    $error("HOLD_CYCLES must lie between 3 and 130");
  end

  logic       clear_n;
  logic [1:0] release_sync;
  logic       released;
  logic [1:0] mode_sync;
  logic [6:0] hold_count;
  logic       hold_done;
  logic       running;
  logic       start;
  logic       short_slots;
  logic [2:0] cycle;
  logic       last_cycle;
  logic [1:0] channel;
  logic [1:0] channel_next;
  logic [3:0] slot_rise;
  logic [3:0] slot_fall;
  logic [3:0] on_rise;
  logic       first_rise;
  logic       first_fall;
  logic       drive1_rise;
  logic       drive1_fall;

  function automatic logic [3:0] decode(input logic [1:0] index);
    return 4'b0001 << index;
  endfunction

  // Assert the reset at once and release it through the synchroniser
  // STOP comes from the missing-clock detector and clears like RST_N, so the
  // frozen slot never returns to the switches.
  assign clear_n = rst_n & bias_ok & ~stop;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign released = release_sync[1];

  // Synchronise the slot length
  always_ff @(posedge clk or negedge bias_ok) begin
    if (!bias_ok) mode_sync <= 2'b00;
    else mode_sync <= {mode_sync[0], slot_1us};
  end

  // Count the power-on hold, which only BIAS_OK low repeats
  always_ff @(posedge clk or negedge released) begin
    if (!released) hold_count <= '0;
    else if (!hold_done) hold_count <= hold_count + 7'd1;
  end

  always_ff @(posedge clk or negedge bias_ok) begin
    if (!bias_ok) hold_done <= 1'b0;
    else if (hold_count == 7'(HOLD_LAST)) hold_done <= 1'b1;
  end

  // Open slot 1 on the next rising edge once held
  // The release clears RUNNING, so START can only be high once released.
  assign start = hold_done & ~running;

  assign last_cycle = short_slots ? (cycle[1:0] == 2'b11) : (cycle == 3'b111);
  assign channel_next = channel + 2'd1;

  // Step the slots
  // The slot lives only in the binary channel counter, which has no illegal
  // value. The registers that build SEL and ON are reloaded from it at each of
  // their edges, and each control is the AND of a rising-edge and a falling-edge
  // register loaded apart, so one upset register cannot close two switches.
  always_ff @(posedge clk or negedge released) begin
    if (!released) begin
      running     <= 1'b0;
      short_slots <= 1'b0;
      cycle       <= 3'd0;
      channel     <= 2'd0;
      slot_rise   <= 4'b0001;
      on_rise     <= 4'b0000;
      first_rise  <= 1'b1;
      drive1_rise <= 1'b0;
    end else if (!running) begin
      running     <= start;
      short_slots <= mode_sync[1];
      cycle       <= 3'd0;
      channel     <= 2'd0;
      slot_rise   <= 4'b0001;
      on_rise     <= 4'b0000;
      first_rise  <= 1'b1;
      drive1_rise <= start;
    end else if (last_cycle) begin
      cycle       <= 3'd0;
      channel     <= channel_next;
      slot_rise   <= decode(channel_next);
      on_rise     <= 4'b0000;
      first_rise  <= 1'b1;
      drive1_rise <= channel_next == 2'd0;
      if (channel == 2'd3) short_slots <= mode_sync[1];
    end else begin
      cycle       <= cycle + 3'd1;
      slot_rise   <= decode(channel);
      on_rise     <= decode(channel);
      first_rise  <= 1'b0;
    end
  end

  // Delay the slot and equalise edges by half a period
  // On the falling edge before slot 1 opens they drop to zero, which ends the
  // hold with a break, so slot 1 passes through phases A and B like the others.
  always_ff @(negedge clk or negedge released) begin
    if (!released) begin
      slot_fall   <= 4'b0001;
      first_fall  <= 1'b1;
      drive1_fall <= 1'b0;
    end else if (start) begin
      slot_fall   <= 4'b0000;
      first_fall  <= 1'b0;
      drive1_fall <= 1'b0;
    end else begin
      slot_fall   <= decode(channel);
      first_fall  <= first_rise;
      drive1_fall <= drive1_rise;
    end
  end

  // Only one input of each AND changes at any edge, so neither glitches
  assign sel   = slot_rise & slot_fall;
  assign on    = on_rise & slot_fall;
  assign eq    = first_rise & first_fall;
  assign ready = running;

  // Release PG from its park in the equalise phase already, so that the
  // follower's kick on EAO settles under the preset before the switch closes.
  // Channel 1 has its own pair, which the reset clears, because SEL1 rises
  // in the hold. Only one term changes at any edge, and a reset only lowers terms.
  assign drive = (drive1_rise & drive1_fall) | sel[1] | sel[2] | sel[3];

endmodule
