// Enable, mode and band sequencer of the VCO, clocked from the 40 MHz reference.
`timescale 1ns / 1ps
`default_nettype none

module vco_ctrl #(
    parameter int WAIT_CYCLES  = 960,  // 24 us: >= 8 R_f C_f at wcs, bias_loop settles in 20.9 us
    parameter int SHORT_CYCLES = 8     // 200 ns en_tail low: tank decays in a few ns
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire       ln_req,
    input  wire [1:0] band_req,
    output logic      en_bias,
    output logic      en_tail,
    output logic      ln,
    output logic      b1,
    output logic      b0
);

  localparam int CW = $clog2(WAIT_CYCLES + 1);

  // RESET SYNCHRONIZER
  // Assert is asynchronous; release is taken through two flops.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire rst_q_n = rst_sync[1];

  // REQUEST SYNCHRONIZERS
  // The requests may come from another clock. band is taken only when two
  // successive samples agree, so a skewed bus never applies a half-changed code.
  logic [3:0] req_s1, req_s2, req_s3;
  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      req_s1 <= '0;
      req_s2 <= '0;
      req_s3 <= '0;
    end else begin
      req_s1 <= {en, ln_req, band_req};
      req_s2 <= req_s1;
      req_s3 <= req_s2;
    end
  wire       en_s     = req_s2[3];
  wire       ln_s     = req_s2[2];
  wire [1:0] band_s   = req_s2[1:0];
  wire       band_ok  = (req_s2[1:0] == req_s3[1:0]);

  // SEQUENCER
  typedef enum logic [1:0] {OFF, SETTLE, RUN, SHORT} state_t;
  state_t          state;
  logic [CW-1:0]   cnt;
  logic [1:0]      band;

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      state   <= OFF;
      cnt     <= '0;
      en_bias <= 1'b0;
      en_tail <= 1'b0;
      ln      <= 1'b0;
      band    <= 2'b00;
    end else if (!en_s) begin
      state   <= OFF;
      cnt     <= '0;
      en_bias <= 1'b0;
      en_tail <= 1'b0;
      ln      <= 1'b0;
      band    <= 2'b00;
    end else begin
      case (state)
        // power-up: bias on with the requested mode
        OFF: begin
          en_bias <= 1'b1;
          ln      <= ln_s;
          if (band_ok) band <= band_s;
          cnt     <= '0;
          state   <= SETTLE;
        end
        // tail off until the bias current has settled; a mode change restarts the count
        SETTLE: begin
          if (band_ok) band <= band_s;
          if (ln_s != ln) begin
            ln  <= ln_s;
            cnt <= '0;
          end else if (cnt == CW'(WAIT_CYCLES - 1)) begin
            en_tail <= 1'b1;
            state   <= RUN;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        // oscillating: a mode change waits the full count, a band change a short one
        RUN: begin
          cnt <= '0;
          if (ln_s != ln) begin
            en_tail <= 1'b0;
            state   <= SETTLE;
          end else if (band_ok && band_s != band) begin
            en_tail <= 1'b0;
            state   <= SHORT;
          end
        end
        // band change: the new code is applied halfway through the tail-off time
        SHORT: begin
          if (ln_s != ln) begin
            cnt   <= '0;
            state <= SETTLE;
          end else if (cnt == CW'(SHORT_CYCLES - 1)) begin
            en_tail <= 1'b1;
            cnt     <= '0;
            state   <= RUN;
          end else begin
            if (cnt == CW'(SHORT_CYCLES / 2 - 1) && band_ok) band <= band_s;
            cnt <= cnt + 1'b1;
          end
        end
        default: state <= OFF;
      endcase
    end

  assign b1 = band[1];
  assign b0 = band[0];

endmodule

`default_nettype wire
