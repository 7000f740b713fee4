// Icarus reset test of vco_ctrl: every output known in and after reset.
`timescale 1ns / 1ps
`default_nettype none

module ctrl_reset_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en, ln_req;
  logic [1:0] band_req;
  wire        en_bias, en_tail, ln, b1, b0;

  vco_ctrl dut (.*);

  // $isunknown on a concatenation misreads in Icarus 13: test a wire that holds it.
  wire [4:0] outs = {en_bias, en_tail, ln, b1, b0};
  int unknown = 0;
  int samples = 0;

  task automatic sample();
    for (int i = 0; i < 5; i++) if ($isunknown(outs[i])) unknown++;
    samples++;
  endtask

  initial begin
    // ASYNCHRONOUS ASSERT
    // no clock edge yet and every request unknown: the outputs must still come out known
    en = 1'bx;
    ln_req = 1'bx;
    band_req = 2'bxx;
    #1 rst_n = 1'b0;
    #1 sample();

    // HELD IN RESET WITH THE CLOCK RUNNING
    repeat (8) begin
      #12.5 clk = 1'b1;
      #12.5 clk = 1'b0;
      sample();
    end

    // RELEASED, REQUESTS KNOWN
    en = 1'b1;
    ln_req = 1'b1;
    band_req = 2'b10;
    #3 rst_n = 1'b1;
    repeat (16) begin
      #12.5 clk = 1'b1;
      #12.5 clk = 1'b0;
      sample();
    end

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule

`default_nettype wire
