// Known-answer checks of the real-number models, one block at a time.
`timescale 1ps / 1fs

module model_tb;
  import julep_params::*;

  localparam real TWO_PI = 6.283185307179586;

  string cases_dir;
  string reason;
  int failures = 0;
  int cases = 0;
  logic power = 1'b1;

  // RING
  real        ring_vreg = 0.0;
  logic [3:0] ring_band = 4'd0;
  logic       ring_rst = 1'b1;
  logic       ring_ck;
  int         ring_edges = 0;
  realtime    ring_first;
  realtime    ring_last;

  julep_ring ring (.vreg(ring_vreg), .band(ring_band), .ring_rst(ring_rst), .ck(ring_ck));

  always @(posedge ring_ck) begin
    if (ring_edges == 0) ring_first = $realtime;
    ring_last = $realtime;
    ring_edges++;
  end

  // DIVIDER
  logic       div_ck = 1'b0;
  logic       div_run = 1'b0;
  logic [1:0] div_nsel = 2'b00;
  logic       div_fb;
  realtime    div_ck_rise;
  realtime    div_fb_rises [$];
  real        div_delays [$];

  julep_div divider (.ck(div_ck), .nsel(div_nsel), .fb(div_fb));

  always begin
    #125;
    div_ck = div_run ? ~div_ck : 1'b0;
  end

  always @(posedge div_ck) div_ck_rise = $realtime;

  always @(posedge div_fb) begin
    div_fb_rises.push_back($realtime);
    div_delays.push_back($realtime - div_ck_rise);
  end

  // PFD
  logic    pfd_ref = 1'b0;
  logic    pfd_fb = 1'b0;
  logic    pfd_up;
  logic    pfd_dn;
  realtime up_rise, dn_rise;
  real     up_width, dn_width;

  julep_pfd pfd (.power(power), .ref_clk(pfd_ref), .fb(pfd_fb), .up(pfd_up), .dn(pfd_dn));

  always @(posedge pfd_up) up_rise = $realtime;
  always @(negedge pfd_up) up_width = $realtime - up_rise;
  always @(posedge pfd_dn) dn_rise = $realtime;
  always @(negedge pfd_dn) dn_width = $realtime - dn_rise;

  // PUMP
  logic       cp_bias = 1'b1;
  logic       cp_up = 1'b0;
  logic       cp_dn = 1'b0;
  logic       cp_en = 1'b0;
  logic       cp_preset = 1'b0;
  logic [1:0] cp_tsel = 2'b00;
  logic [4:0] cp_trim = 5'd0;
  logic       cp_cal_rst = 1'b1;
  logic       cp_cal_clk = 1'b0;
  real        cp_current;
  real        cp_v_preset;
  real        cp_g_preset;
  logic       cp_cmp;
  real        cp_charge = 0.0;
  real        cp_held = 0.0;
  realtime    cp_since = 0.0;

  julep_pump pump (
    .power(power), .bias_en(cp_bias), .up(cp_up), .dn(cp_dn), .pump_en(cp_en), .preset(cp_preset),
    .tsel(cp_tsel), .trim(cp_trim), .cal_rst(cp_cal_rst), .cal_clk(cp_cal_clk),
    .i_out(cp_current), .v_preset(cp_v_preset), .g_preset(cp_g_preset), .cmp_out(cp_cmp)
  );

  always @(cp_current) begin
    cp_charge = cp_charge + cp_held * ($realtime - cp_since) * 1e-12;
    cp_since = $realtime;
    cp_held = cp_current;
  end

  // FILTER
  logic lf_power = 1'b0;
  real  lf_current = 0.0;
  real  lf_source = 0.0;
  real  lf_conductance = 0.0;
  real  lf_vctrl;

  julep_filter filter (
    .power(lf_power), .i_in(lf_current), .v_preset(lf_source), .g_preset(lf_conductance), .vctrl(lf_vctrl)
  );

  // REGULATOR
  logic reg_power = 1'b0;
  logic reg_en = 1'b0;
  real  reg_vctrl = 0.45;
  real  reg_vreg;

  julep_reg regulator (.power(reg_power), .bias_en(1'b1), .reg_en(reg_en), .vctrl(reg_vctrl), .vreg(reg_vreg));

  // CHECKING
  function automatic bit near(real value, real expected, real tolerance);
    real error;
    error = value - expected;
    if (error < 0) error = -error;
    return error <= tolerance;
  endfunction

  function automatic void check(bit ok, string text);
    if (!ok && reason == "") reason = text;
  endfunction

  task automatic close_case(string name);
    cases++;
    if (reason == "") $display("PASS %s", name);
    else begin
      failures++;
      $display("FAIL %s: %s", name, reason);
    end
    reason = "";
  endtask

  // ring frequency over 20 ns after 2 ns of start
  task automatic ring_frequency_at(input real vreg, input logic [3:0] band, output real frequency, output int edges);
    ring_rst = 1'b1;
    ring_vreg = vreg;
    ring_band = band;
    #1000;
    ring_rst = 1'b0;
    #2000;
    ring_edges = 0;
    #20000;
    edges = ring_edges;
    frequency = edges > 1 ? (edges - 1) / ((ring_last - ring_first) * 1e-12) : 0.0;
    ring_rst = 1'b1;
  endtask

  // CASES
  task automatic ring_cases();
    real frequency;
    int edges;

    // band 15 at 0.45 V is its table entry, the regulator offset taken off VREG
    ring_frequency_at(0.455, 4'd15, frequency, edges);
    check(near(frequency, 5.0e9, 5.0e6), $sformatf("band 15 at 0.45 V gave %.4g Hz, not 5.0e9", frequency));

    // a table taken at 0.40 V reads its entry there, and exp(5 * 0.05 - 20 * 0.0025) above it
    ring_table_v = 0.40;
    ring_frequency_at(0.405, 4'd15, frequency, edges);
    check(near(frequency, 5.0e9, 5.0e6), $sformatf("band 15 at its 0.40 V table point gave %.4g Hz, not 5.0e9", frequency));
    ring_frequency_at(0.455, 4'd15, frequency, edges);
    check(near(frequency, 6.10701e9, 6.1e6),
          $sformatf("band 15 at 0.45 V with the table at 0.40 V gave %.4g Hz, not 6.1070e9", frequency));
    ring_table_v = 0.45;
    close_case("ring_band15_vmid");

    // exp(5 * 0.1 - 40 * 0.01 / 2) = exp(0.3)
    ring_frequency_at(0.555, 4'd0, frequency, edges);
    check(near(frequency, 2.69972e9, 2.7e6), $sformatf("band 0 at 0.55 V gave %.4g Hz, not 2.6997e9", frequency));
    close_case("ring_band0_vhigh");

    // vertex at 0.125 V above the table voltage, exp(5 * 0.125 - 20 * 0.015625) = exp(0.3125)
    ring_frequency_at(0.655, 4'd0, frequency, edges);
    check(near(frequency, 2.73380e9, 2.7e6), $sformatf("band 0 at 0.65 V gave %.4g Hz, not the vertex 2.7338e9", frequency));
    close_case("ring_clamped_above_vertex");

    ring_frequency_at(0.245, 4'd15, frequency, edges);
    check(edges == 0, $sformatf("%0d edges with VREG below ring_stop_v", edges));
    ring_dead = 1'b1;
    ring_frequency_at(0.455, 4'd15, frequency, edges);
    check(edges == 0, $sformatf("%0d edges from a dead ring", edges));
    ring_dead = 1'b0;
    ring_vreg = 0.455;
    ring_rst = 1'b1;
    ring_edges = 0;
    #10000;
    check(ring_edges == 0, $sformatf("%0d edges with ring_rst high", ring_edges));
    close_case("ring_stopped");
  endtask

  task automatic divider_cases();
    int ratio;
    real period;
    for (int select = 0; select < 4; select++) begin
      ratio = 10 + 2 * select;
      div_nsel = select[1:0];
      div_run = 1'b1;
      #20000;
      div_fb_rises.delete();
      div_delays.delete();
      #(6 * ratio * 250);
      div_run = 1'b0;
      period = div_fb_rises.size() > 1
             ? (div_fb_rises[div_fb_rises.size() - 1] - div_fb_rises[0]) / (div_fb_rises.size() - 1) : 0.0;
      check(near(period, ratio * 250.0, 0.01), $sformatf("N = %0d gave an FB period of %.2f ps", ratio, period));
      foreach (div_delays[i])
        check(near(div_delays[i], 60.0, 0.01), $sformatf("N = %0d gave a delay of %.2f ps", ratio, div_delays[i]));
      #5000;
    end
    close_case("divider_ratio_and_delay");
  endtask

  task automatic pfd_cases();
    // REF 50 ps ahead of FB: UP is the lead plus the reset delay, DN the reset delay alone
    #1000 pfd_ref = 1'b1;
    #50 pfd_fb = 1'b1;
    #1000 pfd_ref = 1'b0;
    pfd_fb = 1'b0;
    check(near(up_width, 75.0, 0.01) && near(dn_width, 25.0, 0.01),
          $sformatf("REF leading by 50 ps gave UP %.2f ps and DN %.2f ps", up_width, dn_width));
    #1000 pfd_fb = 1'b1;
    #50 pfd_ref = 1'b1;
    #1000 pfd_ref = 1'b0;
    pfd_fb = 1'b0;
    check(near(up_width, 25.0, 0.01) && near(dn_width, 75.0, 0.01),
          $sformatf("FB leading by 50 ps gave UP %.2f ps and DN %.2f ps", up_width, dn_width));
    close_case("pfd_pulse_widths");
  endtask

  task automatic pump_pulse(input logic up, input logic dn, input logic [4:0] code, output real charge);
    cp_trim = code;
    #100;
    cp_charge = 0.0;
    cp_up = up;
    cp_dn = dn;
    #1000;
    cp_up = 1'b0;
    cp_dn = 1'b0;
    #100;
    charge = cp_charge;
  endtask

  task automatic pump_cases();
    real charge;
    cp_en = 1'b1;
    pump_pulse(1'b1, 1'b0, 5'd0, charge);
    check(near(charge, 12e-15, 1e-18), $sformatf("1 ns of UP gave %.4g C, not 12 fC", charge));
    pump_pulse(1'b0, 1'b1, 5'd0, charge);
    check(near(charge, -9e-15, 1e-18), $sformatf("1 ns of DN at code 0 gave %.4g C, not -9 fC", charge));
    pump_pulse(1'b0, 1'b1, 5'd31, charge);
    check(near(charge, -15.2e-15, 1e-18), $sformatf("1 ns of DN at code 31 gave %.4g C, not -15.2 fC", charge));
    pump_pulse(1'b1, 1'b1, 5'd15, charge);
    check(near(charge, 0.0, 1e-18), $sformatf("UP and DN together at code 15 gave %.4g C, not 0", charge));
    cp_en = 1'b0;
    pump_pulse(1'b1, 1'b0, 5'd0, charge);
    check(near(charge, 0.0, 1e-20), $sformatf("UP with pump_en low gave %.4g C into VCTRL", charge));
    close_case("pump_charge_per_pulse");

    cp_preset = 1'b1;
    cp_tsel = 2'b10;
    #10;
    check(near(cp_v_preset, 0.55, 1e-9) && near(cp_g_preset, 2e-3, 1e-9),
          $sformatf("preset at vhigh gave %.4g V behind %.4g S", cp_v_preset, cp_g_preset));
    cp_tsel = 2'b01;
    #10;
    check(near(cp_v_preset, 0.35, 1e-9), $sformatf("preset at vlow gave %.4g V", cp_v_preset));
    cp_preset = 1'b0;
    #10;
    check(cp_g_preset == 0.0, "the preset still drives VCTRL with preset low");
    close_case("pump_preset_taps");
  endtask

  // one trial of the trim: precharge, integrate one REF cycle, strobe
  task automatic replica_decision(input logic [4:0] code, input bit integrate, output logic decision);
    cp_trim = code;
    cp_cal_rst = 1'b1;
    #4000;
    cp_cal_rst = !integrate;
    #4000;
    cp_cal_clk = 1'b1;
    #100;
    decision = cp_cmp;
    cp_cal_clk = 1'b0;
    cp_cal_rst = 1'b1;
    #100;
  endtask

  task automatic replica_cases();
    logic decision;
    // Iup - Idn(code) + 0.05 uA is +3.05 at code 0, +0.05 at 15, -0.15 at 16 and -3.15 uA at 31
    replica_decision(5'd0, 1'b1, decision);
    check(decision === 1'b1, "code 0 decided low");
    replica_decision(5'd15, 1'b1, decision);
    check(decision === 1'b1, "code 15 decided low with the offset making it 0.05 uA weak");
    replica_decision(5'd16, 1'b1, decision);
    check(decision === 1'b0, "code 16 decided high");
    replica_decision(5'd31, 1'b1, decision);
    check(decision === 1'b0, "code 31 decided high");
    replica_decision(5'd0, 1'b0, decision);
    check(decision === 1'b0, "a strobe with no integration decided high");
    close_case("replica_decisions");
  endtask

  task automatic filter_cases();
    real expected;
    // 10 uA for 100 ns: (I t + C1 * I R C1 / (C1 + C2) * (1 - exp(-t / tau))) / (C1 + C2)
    lf_power = 1'b0;
    #100;
    lf_power = 1'b1;
    lf_current = 10e-6;
    #100000;
    lf_current = 0.0;
    expected = 36.739e-3;
    check(near(lf_vctrl, expected, 0.1e-3), $sformatf("10 uA for 100 ns gave %.5f V, not %.5f V", lf_vctrl, expected));
    close_case("filter_current_step");

    // preset through 500 Ohm to 0.45 V: C1 follows with about (R + Rp) C1 = 263.5 ns
    lf_power = 1'b0;
    #100;
    lf_power = 1'b1;
    lf_source = 0.45;
    lf_conductance = 2e-3;
    #263500;
    expected = 0.45 * (1.0 - $exp(-1.0));
    check(near(filter.v1, expected, 0.005), $sformatf("C1 at one time constant read %.4f V, not %.4f V", filter.v1, expected));
    #3000000;
    check(near(lf_vctrl, 0.45, 1e-4) && near(filter.v1, 0.45, 1e-4),
          $sformatf("preset settled to %.5f V and C1 to %.5f V, not 0.45 V", lf_vctrl, filter.v1));
    lf_conductance = 0.0;
    #100000;
    check(near(lf_vctrl, 0.45, 2e-5), $sformatf("VCTRL moved to %.6f V with no input", lf_vctrl));
    close_case("filter_preset");
  endtask

  task automatic regulator_cases();
    real expected;
    reg_power = 1'b1;
    reg_vctrl = 0.45;
    reg_en = 1'b1;
    #(1e12 / (TWO_PI * 150e6));
    expected = 0.455 * (1.0 - $exp(-1.0));
    check(near(reg_vreg, expected, 0.01), $sformatf("VREG at one time constant read %.4f V, not %.4f V", reg_vreg, expected));
    #20000;
    check(near(reg_vreg, 0.455, 1e-4), $sformatf("VREG settled to %.5f V, not 0.455 V", reg_vreg));
    reg_en = 1'b0;
    #20000;
    check(near(reg_vreg, 0.0, 1e-4), $sformatf("VREG stayed at %.5f V with reg_en low", reg_vreg));
    close_case("regulator_pole_and_offset");
  endtask

  task automatic loader_cases();
    check(load({cases_dir, "/rnm_params_missing.txt"}) != 0, "a file without ring_gain_per_v loaded");
    check(load({cases_dir, "/rnm_params_garbled.txt"}) != 0, "a garbled file loaded");
    check(load({cases_dir, "/rnm_params_zero_band.txt"}) != 0, "a file with a band at 0 Hz loaded");
    check(load({cases_dir, "/rnm_params_no_table_v.txt"}) != 0, "a file without ring_table_v loaded");
    check(load({cases_dir, "/no_such_file.txt"}) != 0, "a missing file loaded");
    check(!loaded, "loaded stayed set after a bad file");
    check(load({cases_dir, "/rnm_params_known.txt"}) == 0, "the known file failed on reloading");
    check(near(vtap_mid_v, 0.45, 1e-12) && near(ring_hz[15], 5e9, 1.0) && near(ring_table_v, 0.45, 1e-12),
          "the known file read back wrong values");
    close_case("params_loader");
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", cases_dir)) cases_dir = "tests/cases";
    if (load({cases_dir, "/rnm_params_known.txt"}) != 0) begin
      $display("FAIL params: cannot load %s/rnm_params_known.txt", cases_dir);
      $display("failures = 1");
      $display("cases = 0");
      $finish;
    end

    ring_cases();
    divider_cases();
    pfd_cases();
    pump_cases();
    replica_cases();
    filter_cases();
    regulator_cases();
    loader_cases();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
