// Sequencer wrapper with a short hold, for the frame benches

`timescale 1ns / 1ps

module sequencer_cosim_frame #(
    parameter int HOLD_CYCLES = 3
) (
    input  logic [4:0]  in,
    output logic [10:0] out
);

  // Keep one vector each way, because vlnggen reorders separate ports
  slot_sequencer #(
      .HOLD_CYCLES(HOLD_CYCLES)
  ) sequencer (
      .clk     (in[0]),
      .rst_n   (in[1]),
      .slot_1us(in[2]),
      .bias_ok (in[3]),
      .stop    (in[4]),
      .sel     (out[3:0]),
      .on      (out[7:4]),
      .eq      (out[8]),
      .drive   (out[9]),
      .ready   (out[10])
  );

endmodule
