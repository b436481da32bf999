// Self-checking bench of julep_ctrl closed around the real-number models.
`timescale 1ps / 1fs

module julep_tb;
  import julep_params::*;

  localparam real REF_PS        = 4000.0;
  localparam int  BIAS_CYCLES   = 25;
  localparam int  PRESET_CYCLES = 256;   // the controller's own figure
  localparam int  LOCK_CYCLES   = 128;   // four windows of 32
  localparam int  START_LIMIT   = 4000;  // REF cycles allowed from start to lock or error
  localparam int  HISTORY       = 128;

  localparam logic [5:0] CTRL   = 6'h00;
  localparam logic [5:0] STATUS = 6'h04;
  localparam logic [5:0] BAND   = 6'h08;
  localparam logic [5:0] TRIM   = 6'h0C;
  localparam logic [5:0] COUNT  = 6'h10;
  localparam logic [5:0] ID     = 6'h14;

  localparam logic [3:0] ST_IDLE    = 4'd0;
  localparam logic [3:0] ST_BAND    = 4'd3;
  localparam logic [3:0] ST_TRIM    = 4'd4;
  localparam logic [3:0] ST_ACQUIRE = 4'd5;
  localparam logic [3:0] ST_LOCKED  = 4'd6;
  localparam logic [3:0] ST_RETRIM  = 4'd7;
  localparam logic [3:0] ST_ERROR   = 4'd8;

  // REF, RESET, SUPPLY
  logic clk = 1'b0;
  logic rst_n;  // unknown until the first power_up, so that its fall resets every flop
  logic power = 1'b0;

  always #(REF_PS / 2) clk = ~clk;

  // APB
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  // CONTROLLER
  logic       fb;
  logic       cmp_out;
  logic       bias_en;
  logic       reg_en;
  logic       ring_rst;
  logic       pump_en;
  logic       preset;
  logic [1:0] tsel;
  logic [3:0] band;
  logic [4:0] trim;
  logic [1:0] nsel;
  logic       cal_rst;
  logic       cal_clk;
  logic       lock;

  julep_ctrl dut (
    .clk, .rst_n, .fb, .cmp_out,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .bias_en, .reg_en, .ring_rst, .pump_en, .preset, .tsel, .band, .trim, .nsel,
    .cal_rst, .cal_clk, .lock
  );

  wire [3:0] state = dut.state;

  // MODELS
  logic fb_model;
  real  vctrl;
  real  vreg;

  julep_analog analog (
    .power, .ref_clk(clk), .bias_en, .reg_en, .ring_rst, .pump_en, .preset, .tsel, .band, .trim,
    .nsel, .cal_rst, .cal_clk, .fb(fb_model), .cmp_out, .vctrl, .vreg
  );

  // BENCH FB
  // Each REF edge schedules the FB edge next to the following REF edge, so a
  // negative skew puts FB ahead of REF.
  logic fb_from_bench = 1'b0;
  logic fb_bench = 1'b0;
  real  fb_skew_ps = 0.0;
  real  fb_jitter_ps = 0.0;
  real  fb_edge_ps;
  int   seed = 1;

  assign fb = fb_from_bench ? fb_bench : fb_model;

  always @(posedge clk) begin
    fb_edge_ps = REF_PS + fb_skew_ps + fb_jitter_ps * ($random(seed) % 1001) / 1000.0;
    if (fb_from_bench) begin
      fb_bench <= #(fb_edge_ps) 1'b1;
      fb_bench <= #(fb_edge_ps + REF_PS / 2) 1'b0;
    end
  end

  // CASE BOOKKEEPING
  string params_dir;
  string reason;
  int    failures = 0;
  int    cases = 0;

  function automatic void fail(string text);
    if (reason == "") reason = $sformatf("%s (at %.3f us)", text, $realtime * 1e-6);
  endfunction

  task automatic close_case(string name, string note);
    cases++;
    if (reason == "" && note == "") $display("PASS %s", name);
    else if (reason == "") $display("PASS %s: %s", name, note);
    else begin
      failures++;
      $display("FAIL %s: %s", name, reason);
    end
    $fflush();
    reason = "";
  endtask

  // SEQUENCE ASSERTIONS
  // Checked on the falling REF edge, half a cycle after the outputs move.
  logic       monitoring = 1'b0;
  logic       last_reg_en, last_ring_rst, last_pump_en, last_lock;
  logic [3:0] last_state;
  logic [4:0] last_trim;
  int         bias_cycles, preset_cycles, pump_cycles;
  bit         trimmed;
  bit         ever_locked;
  bit         high_tap_seen;
  bit         low_tap_seen;
  int         fb_per_cycle [HISTORY];
  int         fb_this_cycle;
  int         cycle;
  int         fb_recent;

  always @(posedge fb) fb_this_cycle++;

  task automatic clear_monitor();
    last_reg_en = 1'b0;
    last_ring_rst = 1'b1;
    last_pump_en = 1'b0;
    last_lock = 1'b0;
    last_state = ST_IDLE;
    last_trim = 5'd0;
    bias_cycles = 0;
    preset_cycles = 0;
    pump_cycles = 0;
    trimmed = 1'b0;
    ever_locked = 1'b0;
    high_tap_seen = 1'b0;
    low_tap_seen = 1'b0;
    fb_this_cycle = 0;
    for (int i = 0; i < HISTORY; i++) fb_per_cycle[i] = 0;
  endtask

  always @(negedge clk) begin
    cycle++;
    fb_per_cycle[cycle % HISTORY] = fb_this_cycle;
    fb_this_cycle = 0;
    fb_recent = 0;
    for (int i = 0; i < HISTORY; i++) fb_recent += fb_per_cycle[i];

    if (monitoring && rst_n) begin
      // bias before regulator
      if (reg_en && !bias_en) fail("reg_en high with bias_en low");
      if (reg_en && !last_reg_en && bias_cycles < BIAS_CYCLES)
        fail($sformatf("reg_en rose after %0d cycles of bias_en", bias_cycles));

      // preset held, then the ring released
      if (!ring_rst && last_ring_rst) begin
        if (!reg_en) fail("ring_rst fell before reg_en");
        if (preset_cycles < PRESET_CYCLES) fail($sformatf("ring_rst fell after %0d cycles of preset", preset_cycles));
      end
      if (tsel == 2'b11) fail("tsel 11 selects no tap");
      if (preset && tsel == 2'b10) high_tap_seen = 1'b1;
      if (preset && tsel == 2'b01) low_tap_seen = 1'b1;

      // trim before the pump
      if (state == ST_BAND) trimmed = 1'b0;
      if (cal_clk && (state == ST_TRIM || state == ST_RETRIM)) trimmed = 1'b1;
      if (cal_clk && state != ST_TRIM && state != ST_RETRIM) fail($sformatf("cal_clk pulsed in state %0d", state));
      if (pump_en && !last_pump_en && !trimmed) fail("pump_en rose before a trim");
      if (pump_en && preset) fail("pump_en and preset high together");

      // lock after four windows of 32 at N*fref
      if (lock && !last_lock) begin
        if (pump_cycles < LOCK_CYCLES) fail($sformatf("lock rose after %0d cycles of pump_en", pump_cycles));
        if (fb_recent < LOCK_CYCLES - 1 || fb_recent > LOCK_CYCLES + 1)
          fail($sformatf("lock rose with %0d FB edges in the last %0d cycles", fb_recent, HISTORY));
        ever_locked = 1'b1;
      end
      if (lock && state == ST_ERROR) fail("lock high in the error state");
      if (state == ST_LOCKED && last_state == ST_LOCKED && trim != last_trim) fail("trim moved in lock");
    end

    bias_cycles = bias_en ? bias_cycles + 1 : 0;
    preset_cycles = (preset && reg_en) ? preset_cycles + 1 : 0;
    pump_cycles = pump_en ? pump_cycles + 1 : 0;
    last_reg_en = reg_en;
    last_ring_rst = ring_rst;
    last_pump_en = pump_en;
    last_lock = lock;
    last_state = state;
    last_trim = trim;
  end

  always @(negedge clk) if (monitoring && rst_n && pready !== 1'b1) fail("pready low");

  // APB MASTER
  task automatic apb_transfer(input logic write, input logic [5:0] address, input logic [31:0] data,
                              output logic [31:0] read_data, output logic error);
    @(posedge clk);
    #100;
    psel = 1'b1;
    penable = 1'b0;
    pwrite = write;
    paddr = address;
    pwdata = write ? data : 32'd0;
    @(posedge clk);
    #100;
    penable = 1'b1;
    @(negedge clk);
    read_data = prdata;
    error = pslverr;
    @(posedge clk);
    #100;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
    logic [31:0] ignored;
    logic error;
    apb_transfer(1'b1, address, data, ignored, error);
    if (error) fail($sformatf("pslverr on a write to 0x%02h", address));
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
    logic error;
    apb_transfer(1'b0, address, 32'd0, data, error);
    if (error) fail($sformatf("pslverr on a read of 0x%02h", address));
  endtask

  // STEPS
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  function automatic logic [31:0] ctrl_word(input int n, input bit auto_relock, input bit start);
    logic [1:0] select;
    select = 2'((n - 10) / 2);
    return {27'd0, auto_relock, select, start, 1'b1};
  endfunction

  // Loads a corner's file with the bench controls cleared, or fails the case.
  function automatic bit use_corner(string corner);
    ring_dead = 1'b0;
    if (load({params_dir, "/", corner, ".txt"}) != 0) begin
      fail($sformatf("cannot load %s/%s.txt", params_dir, corner));
      return 1'b0;
    end
    return 1'b1;
  endfunction

  // Supply off with every model discharged, then reset released.
  task automatic power_up();
    monitoring = 1'b0;
    rst_n = 1'b0;
    power = 1'b0;
    fb_from_bench = 1'b0;
    fb_skew_ps = 0.0;
    fb_jitter_ps = 0.0;
    cycles(4);
    power = 1'b1;
    cycles(4);
    #100;
    rst_n = 1'b1;
    cycles(4);
    clear_monitor();
    monitoring = 1'b1;
  endtask

  // Cycles from now to the lock bit, or -1 on the error state or the limit.
  task automatic wait_lock(input int limit, output int taken);
    taken = -1;
    for (int i = 0; i < limit; i++) begin
      @(negedge clk);
      if (lock) begin
        taken = i;
        return;
      end
      if (state == ST_ERROR) return;
    end
  endtask

  task automatic wait_state(input logic [3:0] wanted, input int limit, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      @(negedge clk);
      reached = (state == wanted);
    end
  endtask

  task automatic expect_error(input logic [2:0] code, input int limit);
    logic [31:0] status;
    bit reached;
    wait_state(ST_ERROR, limit, reached);
    if (!reached) fail($sformatf("no error state within %0d cycles, state %0d", limit, state));
    cycles(200);
    apb_read(STATUS, status);
    if (status[10:8] != code) fail($sformatf("error code %0d, not %0d", status[10:8], code));
    if (status[0] || lock || ever_locked) fail("the lock bit was set");
  endtask

  // largest code at which the replica reads DN too weak
  function automatic int expected_trim();
    expected_trim = 0;
    for (int code = 0; code < 32; code++)
      if (icp_up_a - idn(code) + cal_offset_a > 0.0) expected_trim = code;
  endfunction

  // FB edges a window would count in this band with VCTRL at vmid
  function automatic real band_count(int n, int code);
    return 32.0 * ring_frequency(code, vtap_mid_v) / (n * fref_hz);
  endfunction

  // The counts are whole numbers, so a band one edge further from 32 than the best still passes.
  function automatic bit band_nearest(int n, int code);
    real best, miss;
    best = 1e9;
    for (int i = 0; i < 16; i++) begin
      miss = band_count(n, i) - 32.0;
      if (miss < 0) miss = -miss;
      if (miss < best) best = miss;
    end
    miss = band_count(n, code) - 32.0;
    if (miss < 0) miss = -miss;
    return miss <= best + 1.0;
  endfunction

  // Cold start to lock, then eight more windows in lock. Returns the lock time in us.
  task automatic cold_start(input int n, input bit auto_relock, output real lock_us, output string note);
    logic [31:0] status, band_read, trim_read, count_read;
    realtime started;
    int taken;
    bit reached;

    lock_us = -1.0;
    note = "";
    power_up();
    started = $realtime;
    apb_write(CTRL, ctrl_word(n, auto_relock, 1'b1));
    wait_lock(START_LIMIT, taken);
    if (taken < 0) begin
      apb_read(STATUS, status);
      fail($sformatf("no lock within %0d cycles: state %0d, error %0d, band %0d, VCTRL %.3f V",
                     START_LIMIT, status[7:4], status[10:8], band, vctrl));
      return;
    end
    lock_us = ($realtime - started) * 1e-6;

    wait_state(ST_LOCKED, 400, reached);
    if (!reached) fail($sformatf("the retrim did not end in the locked state, state %0d", state));
    cycles(8 * 32);
    if (!lock) fail("lock fell after the retrim");
    if (fb_recent != HISTORY) fail($sformatf("%0d FB edges in %0d locked cycles", fb_recent, HISTORY));
    if (vctrl < vtap_low_v || vctrl > vtap_high_v) fail($sformatf("locked at VCTRL %.3f V, outside the window", vctrl));

    apb_read(STATUS, status);
    apb_read(BAND, band_read);
    apb_read(TRIM, trim_read);
    apb_read(COUNT, count_read);
    if (status[0] !== 1'b1 || status[1] !== 1'b0 || status[7:4] != ST_LOCKED || status[10:8] != 3'd0)
      fail($sformatf("STATUS reads 0x%08h in lock", status));
    if (band_read[3:0] != band || trim_read[4:0] != trim)
      fail($sformatf("BAND and TRIM read %0d and %0d, the outputs are %0d and %0d",
                     band_read[3:0], trim_read[4:0], band, trim));
    if (count_read[7:0] != 8'd32) fail($sformatf("COUNT reads %0d in lock", count_read[7:0]));
    if (trim != expected_trim()) fail($sformatf("trim %0d, the replica balances at %0d", trim, expected_trim()));
    if (!band_nearest(n, band))
      fail($sformatf("band %0d counts %.1f at vmid, not the nearest to 32", band, band_count(n, band)));
    note = $sformatf("lock %.2f us, band %0d, trim %0d, VCTRL %.3f V", lock_us, band, trim, vctrl);
  endtask

  // Lock with FB driven by the bench at REF plus skew.
  task automatic bench_lock(input bit auto_relock, input real skew_ps);
    int taken;
    bit reached;
    power_up();
    fb_skew_ps = skew_ps;
    fb_from_bench = 1'b1;
    cycles(2);
    apb_write(CTRL, ctrl_word(16, auto_relock, 1'b1));
    wait_lock(START_LIMIT, taken);
    if (taken < 0) fail($sformatf("no lock on the bench FB, state %0d", state));
    wait_state(ST_LOCKED, 400, reached);
    if (!reached) fail($sformatf("the retrim did not end in the locked state, state %0d", state));
  endtask

  // CASES
  task automatic case_cold_start(input string corner, input int n);
    real lock_us;
    string note;
    if (use_corner(corner)) cold_start(n, 1'b0, lock_us, note);
    close_case($sformatf("cold_start_%s_n%0d", corner, n), note);
  endtask

  // The replica decides the same way at every code, so the code pins.
  task automatic case_trim_pinned(input string name, input real offset);
    if (use_corner("tt")) begin
      cal_offset_a = offset;
      power_up();
      apb_write(CTRL, ctrl_word(16, 1'b0, 1'b1));
      expect_error(3'd2, START_LIMIT);
    end
    close_case(name, "");
  endtask

  task automatic case_band_out_of_reach(input string name, input int n, input real scale);
    if (use_corner("tt")) begin
      for (int i = 0; i < 16; i++) ring_hz[i] = ring_hz[i] * scale;
      power_up();
      apb_write(CTRL, ctrl_word(n, 1'b0, 1'b1));
      expect_error(3'd1, START_LIMIT);
    end
    close_case(name, "");
  endtask

  // The end band misses at vmid by the given share and must lock from the window edge.
  task automatic case_window_edge(input string name, input int n, input int end_band, input real miss);
    real lock_us, scale;
    string note;
    if (use_corner("tt")) begin
      scale = 250e6 * n * (1.0 + miss) / ring_frequency(end_band, vtap_mid_v);
      for (int i = 0; i < 16; i++) ring_hz[i] = ring_hz[i] * scale;
      cold_start(n, 1'b0, lock_us, note);
      if (!(end_band == 15 ? high_tap_seen : low_tap_seen)) fail("the preset never moved to the window edge");
      if (band != end_band) fail($sformatf("locked in band %0d, not %0d", band, end_band));
    end
    close_case(name, note);
  endtask

  // The band nearest 32 counts at vmid for N = 16 at tt swapped with the band below it: the
  // binary search ends on the slower band, and only the neighbour check finds the right one.
  task automatic case_bands_out_of_order();
    real lock_us, swap;
    string note;
    int best;
    if (use_corner("tt")) begin
      best = 1;
      for (int i = 2; i < 16; i++)
        if ((band_count(16, i) - 32.0) ** 2 < (band_count(16, best) - 32.0) ** 2) best = i;
      swap = ring_hz[best - 1];
      ring_hz[best - 1] = ring_hz[best];
      ring_hz[best] = swap;
      cold_start(16, 1'b0, lock_us, note);
      if (band != 4'(best - 1)) fail($sformatf("locked in band %0d, not the lower neighbour %0d", band, best - 1));
    end
    close_case("bands_out_of_order", note);
  endtask

  task automatic case_skew_sweep();
    logic [31:0] status;
    if (use_corner("tt")) begin
      bench_lock(1'b0, -20.0);
      fb_jitter_ps = 2.0;
      for (int window = 0; window < 64; window++) begin
        fb_skew_ps = -20.0 + 40.0 * window / 63.0;
        cycles(32);
        if (!lock) begin
          fail($sformatf("lock lost at a skew of %.1f ps", fb_skew_ps));
          break;
        end
      end
      apb_read(STATUS, status);
      if (status[1] || status[10:8] != 3'd0) fail($sformatf("STATUS reads 0x%08h after the sweep", status));
    end
    close_case("skew_sweep_20ps_jitter_2ps", "");
  endtask

  // One extra FB pulse in mid-cycle makes one window read 33.
  task automatic extra_edge();
    @(posedge clk);
    #(REF_PS * 0.6);
    force fb_bench = 1'b1;
    #(REF_PS * 0.1);
    release fb_bench;
    fb_bench = 1'b0;
  endtask

  task automatic case_extra_edge_relock();
    logic [31:0] status;
    int taken;
    if (use_corner("tt")) begin
      bench_lock(1'b1, 0.0);
      extra_edge();
      cycles(70);
      if (lock) fail("lock held after an extra FB edge");
      apb_read(STATUS, status);
      if (!status[1]) fail("the loss of lock flag is clear after an extra FB edge");
      ever_locked = 1'b0;
      wait_lock(START_LIMIT, taken);
      if (taken < 0) fail($sformatf("no relock, state %0d", state));
      apb_read(STATUS, status);
      if (!status[1]) fail("the loss of lock flag cleared itself");
      apb_write(STATUS, 32'h2);
      apb_read(STATUS, status);
      if (status[1]) fail("the loss of lock flag did not clear on a write of 1");
      if (!status[0]) fail("lock low after the relock");
    end
    close_case("extra_fb_edge_relock", "");
  endtask

  task automatic case_extra_edge_stop();
    logic [31:0] status;
    if (use_corner("tt")) begin
      bench_lock(1'b0, 0.0);
      extra_edge();
      cycles(70);
      apb_read(STATUS, status);
      if (lock || status[0]) fail("lock held after an extra FB edge");
      if (!status[1]) fail("the loss of lock flag is clear");
      if (status[10:8] != 3'd4 || status[7:4] != ST_ERROR) fail($sformatf("STATUS reads 0x%08h, not error 4", status));
    end
    close_case("extra_fb_edge_error4", "");
  endtask

  // Reset asserted in the given state; outputs must drop at once and a new start must lock.
  task automatic case_reset(input string name, input logic [3:0] at_state);
    logic [31:0] value;
    real lock_us;
    string note;
    bit reached;
    int taken;
    if (use_corner("tt")) begin
      power_up();
      apb_write(CTRL, ctrl_word(12, 1'b0, 1'b1));
      wait_state(at_state, START_LIMIT, reached);
      if (!reached) fail($sformatf("state %0d never reached", at_state));
      cycles(10);
      #700;
      monitoring = 1'b0;
      rst_n = 1'b0;
      #1;
      if (bias_en !== 1'b0 || reg_en !== 1'b0 || ring_rst !== 1'b1 || pump_en !== 1'b0 || preset !== 1'b0 ||
          cal_clk !== 1'b0 || cal_rst !== 1'b1 || lock !== 1'b0)
        fail("an output kept its value with rst_n low");
      cycles(5);
      #100;
      rst_n = 1'b1;
      cycles(4);
      clear_monitor();
      monitoring = 1'b1;
      apb_read(CTRL, value);
      if (value != 32'd0) fail($sformatf("CTRL reads 0x%08h after reset", value));
      apb_read(STATUS, value);
      if (value != 32'd0) fail($sformatf("STATUS reads 0x%08h after reset", value));

      // the filter keeps its charge, as it would on chip
      apb_write(CTRL, ctrl_word(12, 1'b0, 1'b1));
      wait_lock(START_LIMIT, taken);
      if (taken < 0) fail($sformatf("no lock after the reset, state %0d", state));
      else note = $sformatf("relocked %.2f us after the new start", (taken + 4) * REF_PS * 1e-6);
    end
    close_case(name, note);
  endtask

  // Icarus cannot hold unpacked arrays in an automatic task, so these are static.
  logic [5:0]  good [6];
  logic [5:0]  bad [7];
  logic [31:0] snapshot [6];

  task automatic case_apb_bad_address();
    logic [5:0] address;
    logic [31:0] data;
    logic error;
    good[0] = CTRL;
    good[1] = STATUS;
    good[2] = BAND;
    good[3] = TRIM;
    good[4] = COUNT;
    good[5] = ID;
    bad[0] = 6'h18;
    bad[1] = 6'h1C;
    bad[2] = 6'h20;
    bad[3] = 6'h3C;
    bad[4] = 6'h01;
    bad[5] = 6'h06;
    bad[6] = 6'h2A;
    if (use_corner("tt")) begin
      power_up();
      apb_write(CTRL, 32'h0000_0018);
      apb_write(BAND, 32'h0000_0005);
      apb_write(TRIM, 32'h0000_0009);
      for (int i = 0; i < 6; i++) begin
        apb_read(good[i], data);
        snapshot[i] = data;
      end
      if (snapshot[5] != 32'h4A4C4B31) fail($sformatf("ID reads 0x%08h", snapshot[5]));
      if (snapshot[0] != 32'h0000_0018) fail($sformatf("CTRL reads back 0x%08h, not 0x18", snapshot[0]));

      for (int i = 0; i < 7; i++) begin
        address = bad[i];
        apb_transfer(1'b1, address, 32'hFFFF_FFFF, data, error);
        if (error !== 1'b1) fail($sformatf("no pslverr on a write to 0x%02h", address));
        apb_transfer(1'b0, address, 32'd0, data, error);
        if (error !== 1'b1) fail($sformatf("no pslverr on a read of 0x%02h", address));
        if (data !== 32'd0) fail($sformatf("a read of 0x%02h returned 0x%08h", address, data));
      end

      for (int i = 0; i < 6; i++) begin
        apb_read(good[i], data);
        if (data !== snapshot[i]) fail($sformatf("0x%02h moved from 0x%08h to 0x%08h", good[i], snapshot[i], data));
      end
      if (bias_en || state != ST_IDLE) fail("a bad access started the sequence");
    end
    close_case("apb_bad_addresses", "");
  endtask

  // A band override far below the target leaves the acquisition nothing to lock to.
  task automatic case_acquire_timeout();
    logic [31:0] value;
    if (use_corner("tt")) begin
      power_up();
      apb_write(BAND, 32'h0000_0100);
      apb_write(CTRL, ctrl_word(16, 1'b0, 1'b1));
      expect_error(3'd3, START_LIMIT);
      apb_read(BAND, value);
      if (value[3:0] != 4'd0 || band != 4'd0) fail($sformatf("BAND reads 0x%08h with band 0 forced", value));
    end
    close_case("band_forced_low_error3", "");
  endtask

  task automatic case_dead_ring();
    if (use_corner("tt")) begin
      ring_dead = 1'b1;
      power_up();
      apb_write(CTRL, ctrl_word(16, 1'b1, 1'b1));
      expect_error(3'd1, START_LIMIT);
      cycles(1000);
      if (lock || ever_locked) fail("lock set with a dead ring");
      ring_dead = 1'b0;
    end
    close_case("ring_never_starts", "");
  endtask

  // MAIN
  initial begin
    string path;
    string note;
    int n;
    real lock_us;

    cycle = 0;
    clear_monitor();
    if (!$value$plusargs("params_dir=%s", params_dir)) params_dir = "tb/params";

    // one cold start for the model bench
    if ($test$plusargs("coldstart")) begin
      if (!$value$plusargs("n=%d", n)) n = 16;
      if (!$value$plusargs("params=%s", path) || load(path) != 0) begin
        $display("coldstart: no usable +params file");
        $fatal(1);
      end
      cold_start(n, 1'b0, lock_us, note);
      if (reason != "") begin
        $display("FAIL cold_start_n%0d: %s", n, reason);
        $fatal(1);
      end
      $display("PASS cold_start_n%0d: %s", n, note);
      $display("lock_time_us = %.4f", lock_us);
      $finish;
    end

    for (int corner = 0; corner < 3; corner++)
      for (n = 10; n <= 16; n += 2)
        case_cold_start(corner == 0 ? "tt" : corner == 1 ? "ss" : "ff", n);

    case_trim_pinned("trim_pinned_high_error2", 20e-6);
    case_trim_pinned("trim_pinned_low_error2", -20e-6);
    case_band_out_of_reach("band_too_slow_error1", 16, 0.3);
    case_band_out_of_reach("band_too_fast_error1", 10, 5.0);
    case_window_edge("band15_at_vhigh_locks", 16, 15, -0.05);
    case_window_edge("band0_at_vlow_locks", 10, 0, 0.06);
    case_bands_out_of_order();
    case_skew_sweep();
    case_extra_edge_relock();
    case_extra_edge_stop();
    case_reset("reset_in_band_search", ST_BAND);
    case_reset("reset_in_acquire", ST_ACQUIRE);
    case_apb_bad_address();
    case_acquire_timeout();
    case_dead_ring();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
