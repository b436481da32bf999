// Real-number model of the PLL's analog side around julep_ctrl.
`timescale 1ps / 1fs

module julep_analog (
  input  logic       power,  // low discharges every model state
  input  logic       ref_clk,
  input  logic       bias_en,
  input  logic       reg_en,
  input  logic       ring_rst,
  input  logic       pump_en,
  input  logic       preset,
  input  logic [1:0] tsel,
  input  logic [3:0] band,
  input  logic [4:0] trim,
  input  logic [1:0] nsel,
  input  logic       cal_rst,
  input  logic       cal_clk,
  output logic       fb,
  output logic       cmp_out,
  output real        vctrl,
  output real        vreg
);

  import julep_params::*;

  logic up;
  logic dn;
  logic ck;
  real  i_pump;
  real  v_preset;
  real  g_preset;

  // +params=FILE loads the parameters here, otherwise the top loads them
  initial begin
    if (load_plusarg() > 0) $fatal(1, "julep_analog: the +params file cannot be used");
    if ($test$plusargs("ring_dead")) ring_dead = 1'b1;
  end

  julep_pfd pfd (.power, .ref_clk, .fb, .up, .dn);

  julep_pump pump (
    .power, .bias_en, .up, .dn, .pump_en, .preset, .tsel, .trim, .cal_rst, .cal_clk,
    .i_out(i_pump), .v_preset, .g_preset, .cmp_out
  );

  julep_filter filter (.power, .i_in(i_pump), .v_preset, .g_preset, .vctrl);

  julep_reg regulator (.power, .bias_en, .reg_en, .vctrl, .vreg);

  julep_ring ring (.vreg, .band, .ring_rst, .ck);

  julep_div divider (.ck, .nsel, .fb);

endmodule
