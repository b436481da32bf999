// Real-number model of the loop filter, R in series with C1 and C2 across, solved exactly.
`timescale 1ps / 1fs

module julep_filter (
  input  logic power,
  input  real  i_in,
  input  real  v_preset,
  input  real  g_preset,
  output real  vctrl
);
  import julep_params::*;

  localparam real TICK_PS = 100.0;  // output refresh between input changes

  real v1;  // C1 node
  real held_current;
  real held_source;
  real held_conductance;
  realtime since;
  logic tick;

  initial begin
    vctrl = 0.0;
    v1 = 0.0;
    held_current = 0.0;
    held_source = 0.0;
    held_conductance = 0.0;
    since = 0.0;
    tick = 1'b0;
  end

  always begin
    #(TICK_PS);
    tick = ~tick;
  end

  // Each interval is solved with the inputs held since the last change, so the pump's
  // short pulses are integrated exactly whatever their width.
  always @(i_in or v_preset or g_preset or tick or power) begin
    if (loaded && power) advance(($realtime - since) * 1e-12);
    else begin
      vctrl = 0.0;
      v1 = 0.0;
    end
    since = $realtime;
    held_current = i_in;
    held_source = v_preset;
    held_conductance = g_preset;
  end

  task automatic advance(real dt);
    real r, c1, c2, tau, charge, step, settled;
    real a11, a12, a21, a22, trace, det, root, l1, l2, e1, e2, p, s, x1, x2;
    r = lf_r_ohm;
    c1 = lf_c1_f;
    c2 = lf_c2_f;
    if (dt <= 0.0) return;

    if (held_conductance == 0.0) begin
      // total charge ramps, the step across R relaxes
      tau = r * c1 * c2 / (c1 + c2);
      charge = c1 * v1 + c2 * vctrl + held_current * dt;
      settled = held_current * tau / c2;
      step = settled + (vctrl - v1 - settled) * $exp(-dt / tau);
      vctrl = (charge + c1 * step) / (c1 + c2);
      v1 = vctrl - step;
    end else begin
      // about the equilibrium, with exp(A dt) from its two real eigenvalues
      settled = held_source + held_current / held_conductance;
      x2 = vctrl - settled;
      x1 = v1 - settled;
      a11 = -(1.0 / r + held_conductance) / c2;
      a12 = 1.0 / (r * c2);
      a21 = 1.0 / (r * c1);
      a22 = -1.0 / (r * c1);
      trace = a11 + a22;
      det = a11 * a22 - a12 * a21;
      root = $sqrt(trace * trace / 4.0 - det);
      l1 = trace / 2.0 + root;
      l2 = trace / 2.0 - root;
      e1 = $exp(l1 * dt);
      e2 = $exp(l2 * dt);
      p = (l1 * e2 - l2 * e1) / (l1 - l2);
      s = (e1 - e2) / (l1 - l2);
      vctrl = settled + p * x2 + s * (a11 * x2 + a12 * x1);
      v1 = settled + p * x1 + s * (a21 * x2 + a22 * x1);
    end
  endtask

endmodule
