// lobmix_seq behind one input and one output vector, as ngspice's d_cosim connects it.
`timescale 1ns/1ps

module rangestep_seq (
  input  wire [0:3] inputs,   // clk, rst_n, range_req, chirp_gap
  output wire [0:1] outputs   // range, ready
);

  lobmix_seq sequencer (
    .clk(inputs[0]),
    .rst_n(inputs[1]),
    .range_req(inputs[2]),
    .chirp_gap(inputs[3]),
    .range(outputs[0]),
    .ready(outputs[1])
  );

endmodule
