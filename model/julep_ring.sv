// Real-number model of the regulated ring with its band switches, seen at ck_div.
`timescale 1ps / 1fs

module julep_ring (
  input  real        vreg,
  input  logic [3:0] band,
  input  logic       ring_rst,
  output logic       ck
);
  import julep_params::*;

  // Every delay read from the parameters is positive.
  /* verilator lint_off ZERODLY */

  localparam real STEP_PS = 250.0;  // longest wait before VREG and band are read again

  real remaining;  // share of the half period still to run
  real half_ps;
  logic running;

  initial begin
    ck = 1'b0;
    remaining = 1.0;
  end

  // The ring phase advances in steps of at most STEP_PS, so a slow ring still follows
  // VREG while the regulator settles.
  always begin
    wait (loaded);
    running = !ring_rst && !ring_dead && vreg >= ring_stop_v;
    if (!running) begin
      ck = 1'b0;
      remaining = 1.0;
      #(STEP_PS);
    end else begin
      half_ps = 0.5e12 / ring_frequency(int'(band), vreg - reg_offset_v);
      if (remaining * half_ps <= STEP_PS) begin
        #(remaining * half_ps);
        ck = ~ck;
        remaining = 1.0;
      end else begin
        #(STEP_PS);
        remaining = remaining - STEP_PS / half_ps;
      end
    end
  end

endmodule
