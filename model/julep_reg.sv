// Real-number model of the ring regulator as a single pole following VCTRL.
`timescale 1ps / 1fs

module julep_reg (
  input  logic power,
  input  logic bias_en,
  input  logic reg_en,
  input  real  vctrl,
  output real  vreg
);
  import julep_params::*;

  localparam real STEP_PS = 20.0;

  real target;

  initial vreg = 0.0;

  // VCTRL is held over each step, which is short against the pole
  always begin
    wait (loaded);
    #(STEP_PS);
    target = (bias_en && reg_en) ? vctrl + reg_offset_v : 0.0;
    if (!power)
      vreg = 0.0;
    else
      vreg = target + (vreg - target) * $exp(-2.0 * 3.141592653589793 * reg_pole_hz * STEP_PS * 1e-12);
  end

endmodule
