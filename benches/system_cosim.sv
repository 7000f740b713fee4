// Top of bench system's d_cosim block: the control logic and the bench's own requests.
`timescale 1ns/1ps
`default_nettype none

module system_cosim #(
  parameter int START_CYCLES = 4,   // reset release to en
  parameter int DONE_CYCLES = 1,    // low noise's oscillation after en_tail, in cycles
  parameter logic [1:0] BAND = 2'b01
) (
  input  wire clk,
  input  wire rst_n,
  output wire en_bias,
  output wire en_tail,
  output wire ln,
  output wire b1,
  output wire b0,
  output logic done
);

  // REQUESTS
  // en in low power, low noise as soon as en_tail is seen, done DONE_CYCLES after the
  // logic's second en_tail. The logic's request synchronizers still hold low power for
  // 4 cycles (100 ns), and done comes 2 cycles (50 ns) after the second en_tail.
  typedef enum logic [2:0] {START, FIRST, DROP, SECOND, RUN, DONE} phase_t;
  phase_t     phase;
  logic       en;
  logic       ln_req;
  logic [3:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= START;
      en <= 1'b0;
      ln_req <= 1'b0;
      count <= '0;
      done <= 1'b0;
    end else begin
      count <= count + 1'b1;
      case (phase)
        START: if (count == START_CYCLES - 1) begin
          en <= 1'b1;
          phase <= FIRST;
        end
        FIRST: if (en_tail) begin
          ln_req <= 1'b1;
          phase <= DROP;
        end
        DROP: if (!en_tail) phase <= SECOND;
        SECOND: if (en_tail) begin
          count <= '0;
          phase <= RUN;
        end
        RUN: if (count == DONE_CYCLES - 1) begin
          done <= 1'b1;
          phase <= DONE;
        end
        default: ;
      endcase
    end
  end

  // CONTROL LOGIC
  vco_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .ln_req(ln_req),
    .band_req(BAND),
    .en_bias(en_bias),
    .en_tail(en_tail),
    .ln(ln),
    .b1(b1),
    .b0(b0)
  );

endmodule

`default_nettype wire
