// Real-number model of the feedback divider, N = 10, 12, 14 or 16 with a fixed delay.
`timescale 1ps / 1fs

module julep_div (
  input  logic       ck,
  input  logic [1:0] nsel,
  output logic       fb
);
  import julep_params::*;

  // Every delay read from the parameters is positive.
  /* verilator lint_off ZERODLY */

  int   count;
  logic toggle;  // undelayed output

  initial begin
    count = 0;
    toggle = 1'b0;
    fb = 1'b0;
  end

  // each half of the output period is N/2 input cycles
  always @(posedge ck) begin
    if (count >= 4 + 2 * int'(nsel[1]) + int'(nsel[0])) begin
      count <= 0;
      toggle <= ~toggle;
    end else begin
      count <= count + 1;
    end
  end

  // toggle moves at most every five input cycles, far longer than the delay
  always @(toggle) begin
    #(div_delay_s * 1e12);
    fb = toggle;
  end

endmodule
