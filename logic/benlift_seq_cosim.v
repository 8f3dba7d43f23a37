`timescale 1ns / 1ps

// one input and one output vector, as d_cosim maps them most significant bit first
module benlift_seq_cosim (
    input  wire [2:0] pins_in,
    output wire [1:0] pins_out
);

  benlift_seq sequencer (
      .clk  (pins_in[2]),
      .rst_n(pins_in[1]),
      .lpump(pins_in[0]),
      .en   (pins_out[1]),
      .ready(pins_out[0])
  );

endmodule
