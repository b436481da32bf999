// Real-number model of the charge pump, its preset driver and the trim replica.
`timescale 1ps / 1fs

module julep_pump (
  input  logic       power,
  input  logic       bias_en,
  input  logic       up,
  input  logic       dn,
  input  logic       pump_en,
  input  logic       preset,
  input  logic [1:0] tsel,
  input  logic [4:0] trim,
  input  logic       cal_rst,
  input  logic       cal_clk,
  output real        i_out,     // into VCTRL
  output real        v_preset,  // preset driver as a source behind g_preset, its small-signal
                                // output resistance; the circuit's 80 uA sink makes steps down
                                // slower (cp_check), inside the controller's 256-cycle waits
  output real        g_preset,
  output logic       cmp_out
);
  import julep_params::*;

  real replica_rate;    // net current into the replica node
  real replica_charge;
  realtime replica_since;
  logic strobed;        // cal_clk at the last evaluation

  initial begin
    i_out = 0.0;
    v_preset = 0.0;
    g_preset = 0.0;
    cmp_out = 1'b0;
    replica_rate = 0.0;
    replica_charge = 0.0;
    replica_since = 0.0;
    strobed = 1'b0;
  end

  // MAIN PUMP AND PRESET
  // With pump_en low both currents go to the dump node.
  always @(up or dn or pump_en or bias_en or trim or preset or tsel or power) begin
    if (power && bias_en && pump_en)
      i_out = (up ? icp_up_a : 0.0) - (dn ? idn(int'(trim)) : 0.0);
    else
      i_out = 0.0;
    v_preset = (power && bias_en) ? tap_voltage(tsel) : 0.0;
    g_preset = (power && preset) ? 1.0 / preset_r_ohm : 0.0;
  end

  // REPLICA AND COMPARATOR
  // The replica node integrates only while cal_rst is low, so a strobe without an
  // integration interval reads zero and decides low. The decision is latched on the
  // rising edge of cal_clk alone.
  always @(cal_rst or trim or bias_en or power or cal_clk) begin
    replica_charge = replica_charge + replica_rate * ($realtime - replica_since) * 1e-12;
    replica_since = $realtime;
    if (cal_rst || !power) replica_charge = 0.0;
    replica_rate = (cal_rst || !bias_en || !power) ? 0.0
                 : icp_up_a - idn(int'(trim)) + cal_offset_a;
    if (!power) cmp_out = 1'b0;
    else if (cal_clk && !strobed) cmp_out = replica_charge > 0.0;
    strobed = cal_clk;
  end

endmodule
