// Single-vector wrapper of the synthesised control logic for ngspice's d_cosim.
`timescale 1ns/1ps
module lna_ctrl_cosim (
  input  wire [3:0] in_bits,   // clk rst_n pd test_mode, first node first
  output wire [3:0] out_bits   // pd_core pd_test sel_pad test_ready
);

  // d_cosim maps the first node of each list to the most significant bit
  lna_ctrl ctrl (
    .clk        (in_bits[3]),
    .rst_n      (in_bits[2]),
    .pd         (in_bits[1]),
    .test_mode  (in_bits[0]),
    .pd_core    (out_bits[3]),
    .pd_test    (out_bits[2]),
    .sel_pad    (out_bits[1]),
    .test_ready (out_bits[0])
  );

endmodule
