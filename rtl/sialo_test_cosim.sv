`timescale 1ns / 1ps

// d_cosim lists the bits of a vector from the MSB down, so the instance's
// node lists follow the order of the concatenations below.
module sialo_test_cosim (
  input  logic [4:0]  in,   // {clk_ref, test, gate_long, clk_div, ready}
  output logic [14:0] out   // {count[11:0], done, sdo, sdo_valid}
);

  sialo_test logic_under_test (
    .clk_ref   (in[4]),
    .test      (in[3]),
    .gate_long (in[2]),
    .clk_div   (in[1]),
    .ready     (in[0]),
    .count     (out[14:3]),
    .done      (out[2]),
    .sdo       (out[1]),
    .sdo_valid (out[0])
  );

endmodule
