// Real-number model of the tri-state phase-frequency detector with its reset delay.
`timescale 1ps / 1fs

module julep_pfd (
  input  logic power,
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);
  import julep_params::*;

  // Every delay read from the parameters is positive.
  /* verilator lint_off ZERODLY */

  logic clear;
  wire  both = up & dn;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    clear = 1'b0;
  end

  always @(posedge ref_clk or posedge clear or negedge power)
    if (clear || !power) up <= 1'b0;
    else up <= 1'b1;

  always @(posedge fb or posedge clear or negedge power)
    if (clear || !power) dn <= 1'b0;
    else dn <= 1'b1;

  // reset held until both outputs have fallen
  always @(posedge both) begin
    #(pfd_reset_s * 1e12);
    clear = 1'b1;
    wait (!both);
    clear = 1'b0;
  end

endmodule
