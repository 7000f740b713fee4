// d_cosim wrapper of vco_ctrl: one input and one output vector, MSB first.
`timescale 1ns / 1ps
`default_nettype none

module vco_ctrl_cosim (
    input  wire [5:0] din,   // clk rst_n en ln_req band_req[1:0]
    output wire [4:0] dout   // en_bias en_tail ln b1 b0
);
  vco_ctrl dut (
      .clk     (din[5]),
      .rst_n   (din[4]),
      .en      (din[3]),
      .ln_req  (din[2]),
      .band_req(din[1:0]),
      .en_bias (dout[4]),
      .en_tail (dout[3]),
      .ln      (dout[2]),
      .b1      (dout[1]),
      .b0      (dout[0])
  );
endmodule

`default_nettype wire
