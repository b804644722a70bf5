`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, listed msb first in the deck
module scan_wrapper (
  input  wire [8:0] inputs,
  output wire [8:0] outputs
);
  nikgam_seq #(.HOLD(128)) sequencer (
    .clk(inputs[8]),
    .rst_n(inputs[7]),
    .test_mode(inputs[6]),
    .code_in(inputs[5:0]),
    .code(outputs[8:3]),
    .test_en(outputs[2]),
    .strobe(outputs[1]),
    .done(outputs[0])
  );
endmodule
