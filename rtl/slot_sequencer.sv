// Slot sequencer

`timescale 1ns / 1ps

module slot_sequencer #(
    parameter int HOLD_CYCLES = 96
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       slot_1us,
    input  logic       bias_ok,
    output logic [3:0] sel,
    output logic [3:0] on,
    output logic       eq,
    output logic       drive,
    output logic       ready
);

  // The hold counter starts two edges late, behind the synchronisers, so it
  // stops two short of the hold to raise READY on edge HOLD_CYCLES.
  localparam int HOLD_LAST = HOLD_CYCLES - 3;

  logic [1:0] bias_sync;
  logic [1:0] reset_sync;
  logic [1:0] mode_sync;
  logic       run_allowed;
  logic [6:0] hold_count;
  logic       hold_done;
  logic       running;
  logic       short_slots;
  logic [2:0] cycle;
  logic       last_cycle;
  logic [3:0] slot;
  logic       first_rise;
  logic       first_fall;
  logic [3:0] slot_fall;

  // Synchronise the asynchronous inputs
  always_ff @(posedge clk or negedge bias_ok) begin
    if (!bias_ok) begin
      bias_sync  <= 2'b00;
      reset_sync <= 2'b00;
      mode_sync  <= 2'b00;
    end else begin
      bias_sync  <= {bias_sync[0], 1'b1};
      reset_sync <= {reset_sync[0], rst_n};
      mode_sync  <= {mode_sync[0], slot_1us};
    end
  end

  assign run_allowed = bias_sync[1] & reset_sync[1];

  // Count the power-on hold once, whatever RST_N does later
  always_ff @(posedge clk or negedge bias_ok) begin
    if (!bias_ok) begin
      hold_count <= '0;
      hold_done  <= 1'b0;
    end else if (run_allowed && !hold_done) begin
      hold_count <= hold_count + 7'd1;
      if (hold_count == 7'(HOLD_LAST)) hold_done <= 1'b1;
    end
  end

  assign last_cycle = short_slots ? (cycle[1:0] == 2'b11) : (cycle == 3'b111);

  // Step the slots
  always_ff @(posedge clk or negedge bias_ok) begin
    if (!bias_ok) begin
      running     <= 1'b0;
      short_slots <= 1'b0;
      cycle       <= 3'd0;
      slot        <= 4'b0001;
      first_rise  <= 1'b1;
      on          <= 4'b0000;
    end else if (!(run_allowed && hold_done)) begin
      running     <= 1'b0;
      short_slots <= mode_sync[1];
      cycle       <= 3'd0;
      slot        <= 4'b0001;
      first_rise  <= 1'b1;
      on          <= 4'b0000;
    end else if (!running) begin
      // Open slot 1 straight in phase C, because the hold has equalised it
      running    <= 1'b1;
      cycle      <= 3'd1;
      first_rise <= 1'b0;
      on         <= 4'b0001;
    end else if (last_cycle) begin
      cycle      <= 3'd0;
      slot       <= {slot[2:0], slot[3]};
      first_rise <= 1'b1;
      on         <= 4'b0000;
      if (slot[3]) short_slots <= mode_sync[1];
    end else begin
      cycle      <= cycle + 3'd1;
      first_rise <= 1'b0;
      on         <= first_rise ? slot : on;
    end
  end

  // Delay the slot and equalise edges by half a period
  always_ff @(negedge clk or negedge bias_ok) begin
    if (!bias_ok) begin
      first_fall <= 1'b1;
      slot_fall  <= 4'b0001;
    end else begin
      first_fall <= first_rise;
      slot_fall  <= slot;
    end
  end

  // Only one input of each AND changes at any edge, so neither glitches
  assign sel   = slot & slot_fall;
  assign eq    = first_rise & first_fall;
  assign ready = running;

  // Release PG from its park in the equalise phase already, so that the
  // follower's kick on EAO settles under the preset before the switch closes.
  // Only one select changes at an edge and RUNNING changes while none does.
  assign drive = running & (|sel);

endmodule
