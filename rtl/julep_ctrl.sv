// Start-up sequencer, lock detector and APB registers of the julep PLL.
`timescale 1ps / 1fs
module julep_ctrl (
  input  logic        clk,        // REF
  input  logic        rst_n,      // asynchronous assert, synchronised release inside
  input  logic        fb,         // divider output, counted in its own domain
  input  logic        cmp_out,    // pump comparator: high when DN is too weak, so the code must rise
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,      // byte address
  // Reserved bits of pwdata are ignored on write.
  // verilator lint_off UNUSEDSIGNAL
  input  logic [31:0] pwdata,
  // verilator lint_on UNUSEDSIGNAL
  output logic [31:0] prdata,
  output logic        pready,     // always 1
  output logic        pslverr,    // 1 on an access to an unmapped address
  output logic        bias_en,
  output logic        reg_en,
  output logic        ring_rst,   // high holds the ring stopped in a differential state
  output logic        pump_en,    // low steers the pump currents to its dump node
  output logic        preset,     // high drives VCTRL (and so the filter) from the selected bias tap
  output logic [1:0]  tsel,       // preset tap: 2'b00 vmid 0.45 V, 2'b01 vlow 0.35 V, 2'b10 vhigh 0.55 V
  output logic [3:0]  band,       // 15 is the fastest band
  output logic [4:0]  trim,       // DN current 75% (0) to 125% (31) of nominal
  output logic [1:0]  nsel,       // N = 10 + 4*nsel[1] + 2*nsel[0]
  output logic        cal_rst,    // high precharges the replica to VCTRL; low lets it integrate Iup - Idn
  output logic        cal_clk,    // rising edge strobes the comparator
  output logic        lock
);

  // TIMING
  localparam int BIAS_CYCLES    = 25;
  localparam int PRESET_CYCLES  = 256;   // R*C1 is about 220 ns at tt and 320 ns at ss
  localparam int ACQUIRE_CYCLES = 2048;
  localparam int LOCK_WINDOWS   = 4;
  // After a band change the count starts once the ring has settled. From its release at ss the
  // ring is within 0.03% of its final frequency in 4 cycles (poweron bench).
  localparam int BAND_WAIT_CYCLES = 16;

  localparam int DELAY_BITS = $clog2(ACQUIRE_CYCLES);
  localparam logic [DELAY_BITS-1:0] BIAS_LAST    = DELAY_BITS'(BIAS_CYCLES - 1);
  localparam logic [DELAY_BITS-1:0] PRESET_LAST  = DELAY_BITS'(PRESET_CYCLES - 1);
  localparam logic [DELAY_BITS-1:0] ACQUIRE_LAST = DELAY_BITS'(ACQUIRE_CYCLES - 1);
  localparam logic [DELAY_BITS-1:0] DELAY_MAX    = '1;

  localparam logic [4:0] BAND_WAIT_LAST = 5'(BAND_WAIT_CYCLES - 1);

  localparam logic [7:0] TARGET = 8'd32;   // FB edges in a 32-cycle window at N*fref

  // ENCODINGS
  typedef enum logic [3:0] {
    ST_IDLE    = 4'd0,
    ST_BIAS    = 4'd1,
    ST_PRESET  = 4'd2,
    ST_BAND    = 4'd3,
    ST_TRIM    = 4'd4,
    ST_ACQUIRE = 4'd5,
    ST_LOCKED  = 4'd6,
    ST_RETRIM  = 4'd7,
    ST_ERROR   = 4'd8
  } state_t;

  localparam logic [2:0] ERR_NONE    = 3'd0;
  localparam logic [2:0] ERR_BAND    = 3'd1;
  localparam logic [2:0] ERR_TRIM    = 3'd2;
  localparam logic [2:0] ERR_ACQUIRE = 3'd3;
  localparam logic [2:0] ERR_LOSS    = 3'd4;

  localparam logic [1:0] TAP_MID  = 2'b00;
  localparam logic [1:0] TAP_LOW  = 2'b01;
  localparam logic [1:0] TAP_HIGH = 2'b10;

  typedef enum logic [1:0] {
    BAND_INIT,
    BAND_SETTLE,
    BAND_WAIT,
    BAND_COUNT
  } band_phase_t;

  typedef enum logic [1:0] {
    STEP_BINARY,
    STEP_LOWER,
    STEP_EDGE
  } band_step_t;

  typedef enum logic [1:0] {
    TRIM_LOAD,
    TRIM_PRECHARGE,
    TRIM_INTEGRATE,
    TRIM_STROBE
  } trim_phase_t;

  localparam logic [5:0] ADDR_CTRL   = 6'h00;
  localparam logic [5:0] ADDR_STATUS = 6'h04;
  localparam logic [5:0] ADDR_BAND   = 6'h08;
  localparam logic [5:0] ADDR_TRIM   = 6'h0C;
  localparam logic [5:0] ADDR_COUNT  = 6'h10;
  localparam logic [5:0] ADDR_ID     = 6'h14;
  localparam logic [31:0] ID_VALUE   = 32'h4A4C4B31;

  function automatic logic [7:0] distance(input logic [7:0] count);
    distance = (count >= TARGET) ? count - TARGET : TARGET - count;
  endfunction

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       rst_ref_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign rst_ref_n = reset_pipe[1];

  // FB COUNT AND WINDOWS
  logic [7:0] fb_total;
  logic [4:0] window_timer;
  logic [7:0] window_base;    // fb_total at the start of the window
  logic [7:0] window_count;
  logic [7:0] last_count;
  logic       window_done;
  logic       window_restart;

  julep_fb_counter #(.WIDTH(8)) fb_counter (
    .clk   (clk),
    .rst_n (rst_ref_n),
    .fb    (fb),
    .total (fb_total)
  );

  assign window_done  = (window_timer == 5'd31);
  assign window_count = fb_total - window_base;

  always_ff @(posedge clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      window_timer <= '0;
      window_base  <= '0;
      last_count   <= '0;
    end else begin
      if (window_restart) begin
        window_timer <= '0;
        window_base  <= fb_total;
      end else begin
        window_timer <= window_timer + 1'b1;
        if (window_done) window_base <= fb_total;
      end
      if (window_done) last_count <= window_count;
    end
  end

  // APB REGISTERS
  logic       ctrl_enable;
  logic       ctrl_auto_relock;
  logic [1:0] ctrl_nsel;
  logic       start_pulse;
  logic       band_override;
  logic [3:0] band_override_value;
  logic       trim_override;
  logic [4:0] trim_override_value;

  logic        access;
  logic        address_valid;
  logic        write_ctrl;
  logic        write_status;
  logic        write_band;
  logic        write_trim;
  logic [31:0] read_value;

  state_t     state;
  logic [2:0] error_code;
  logic       loss_of_lock;

  // Reset gates the access so that an unknown psel during reset reads as idle.
  assign access = psel & penable & rst_ref_n;

  always_comb begin
    address_valid = 1'b1;
    case (paddr)
      ADDR_CTRL:   read_value = {27'd0, ctrl_auto_relock, ctrl_nsel, 1'b0, ctrl_enable};
      ADDR_STATUS: read_value = {21'd0, error_code, state, 2'b00, loss_of_lock, lock};
      ADDR_BAND:   read_value = {23'd0, band_override, 4'd0, band};
      ADDR_TRIM:   read_value = {23'd0, trim_override, 3'd0, trim};
      ADDR_COUNT:  read_value = {24'd0, last_count};
      ADDR_ID:     read_value = ID_VALUE;
      default: begin
        read_value    = '0;
        address_valid = 1'b0;
      end
    endcase
  end

  assign prdata  = read_value & {32{access & address_valid}};
  assign pslverr = access & ~address_valid;
  assign pready  = 1'b1;

  assign write_ctrl   = access & pwrite & (paddr == ADDR_CTRL);
  assign write_status = access & pwrite & (paddr == ADDR_STATUS);
  assign write_band   = access & pwrite & (paddr == ADDR_BAND);
  assign write_trim   = access & pwrite & (paddr == ADDR_TRIM);

  always_ff @(posedge clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ctrl_enable         <= 1'b0;
      ctrl_auto_relock    <= 1'b0;
      ctrl_nsel           <= 2'b00;
      start_pulse         <= 1'b0;
      band_override       <= 1'b0;
      band_override_value <= 4'd8;
      trim_override       <= 1'b0;
      trim_override_value <= 5'd16;
    end else begin
      start_pulse <= write_ctrl & pwdata[1] & pwdata[0];
      if (write_ctrl) begin
        ctrl_enable      <= pwdata[0];
        ctrl_nsel        <= pwdata[3:2];
        ctrl_auto_relock <= pwdata[4];
      end
      if (write_band) begin
        band_override_value <= pwdata[3:0];
        band_override       <= pwdata[8];
      end
      if (write_trim) begin
        trim_override_value <= pwdata[4:0];
        trim_override       <= pwdata[8];
      end
    end
  end

  assign nsel = ctrl_nsel;

  // SEQUENCER STATE
  state_t                state_next;
  logic [2:0]            error_code_next;
  logic                  loss_of_lock_next;
  logic [DELAY_BITS-1:0] delay, delay_next;   // cycles spent in the current step

  band_phase_t band_phase, band_phase_next;
  band_step_t  band_step, band_step_next;
  logic [3:0]  band_code, band_code_next;     // trial band, then the band in use
  logic [1:0]  search_bit, search_bit_next;
  logic [3:0]  search_kept, search_kept_next;
  logic [7:0]  count_kept, count_kept_next;   // count of the last trial kept (slow)
  logic [7:0]  count_above, count_above_next; // count of the last trial dropped (fast)
  logic [1:0]  tap, tap_next;
  logic        need_settle, need_settle_next;

  trim_phase_t trim_phase, trim_phase_next;
  logic [2:0]  trim_bit, trim_bit_next;
  logic [4:0]  trim_code, trim_code_next;     // trial code, then the code in use
  logic [4:0]  trim_kept, trim_kept_next;
  logic [4:0]  trim_saved, trim_saved_next;   // code in use before a retrim
  logic        trim_any_high, trim_any_high_next;
  logic        trim_zero_check, trim_zero_check_next;

  logic [1:0]  good_windows, good_windows_next;

  logic [3:0] best_band;
  logic [7:0] best_count;
  logic [4:0] trim_result;
  state_t     trim_exit;
  logic       loss_event;
  logic       clear_loss;

  assign clear_loss = write_status & pwdata[1];

  always_comb begin
    state_next           = state;
    error_code_next      = error_code;
    loss_of_lock_next    = loss_of_lock;
    band_phase_next      = band_phase;
    band_step_next       = band_step;
    band_code_next       = band_code;
    search_bit_next      = search_bit;
    search_kept_next     = search_kept;
    count_kept_next      = count_kept;
    count_above_next     = count_above;
    tap_next             = tap;
    need_settle_next     = need_settle;
    trim_phase_next      = trim_phase;
    trim_bit_next        = trim_bit;
    trim_code_next       = trim_code;
    trim_kept_next       = trim_kept;
    trim_saved_next      = trim_saved;
    trim_any_high_next   = trim_any_high;
    trim_zero_check_next = trim_zero_check;
    good_windows_next    = good_windows;
    window_restart       = 1'b0;
    loss_event           = 1'b0;
    best_band            = search_kept;
    best_count           = count_kept;
    trim_result          = trim_kept;
    if (state == ST_RETRIM) trim_exit = ST_LOCKED;
    else trim_exit = ST_ACQUIRE;

    case (state)
      ST_IDLE: ;

      ST_BIAS:
        if (delay == BIAS_LAST) state_next = ST_PRESET;

      ST_PRESET:
        if (delay == PRESET_LAST) state_next = ST_BAND;

      // BAND SEARCH
      // An override skips the search and copies its value into the code in use,
      // so clearing the override later does not move the band.
      ST_BAND:
        case (band_phase)
          BAND_INIT: begin
            band_step_next   = STEP_BINARY;
            band_code_next   = 4'b1000;
            search_bit_next  = 2'd3;
            search_kept_next = 4'd0;
            tap_next         = TAP_MID;
            need_settle_next = 1'b0;
            if (need_settle) begin
              band_phase_next = BAND_SETTLE;
            end else if (band_override) begin
              state_next     = ST_TRIM;
              band_code_next = band_override_value;
            end else begin
              band_phase_next = BAND_WAIT;
              window_restart  = 1'b1;
            end
          end

          // A relock or a change of tap moves VCTRL through R and C1, so it is
          // given the full preset time instead of the short wait.
          BAND_SETTLE:
            if (delay == PRESET_LAST) begin
              if (band_override && band_step == STEP_BINARY) begin
                state_next     = ST_TRIM;
                band_code_next = band_override_value;
              end else begin
                band_phase_next = BAND_COUNT;
                window_restart  = 1'b1;
              end
            end

          BAND_WAIT:
            if (window_timer == BAND_WAIT_LAST) begin
              band_phase_next = BAND_COUNT;
              window_restart  = 1'b1;
            end

          BAND_COUNT:
            if (window_done) begin
              case (band_step)
                STEP_BINARY: begin
                  if (window_count < TARGET) begin
                    search_kept_next = band_code;
                    count_kept_next  = window_count;
                  end else begin
                    count_above_next = window_count;
                  end
                  band_phase_next = BAND_WAIT;
                  window_restart  = 1'b1;
                  if (search_bit != 2'd0) begin
                    search_bit_next = search_bit - 1'b1;
                    band_code_next  = search_kept_next | (4'b0001 << (search_bit - 1'b1));
                  end else begin
                    // Band 0 is never a trial, so a search that keeps nothing counts it here.
                    band_step_next = STEP_LOWER;
                    band_code_next = (search_kept_next == 4'd0) ? 4'd0 : search_kept_next - 1'b1;
                  end
                end

                // The last kept trial is the result and the last dropped one is
                // the result plus one, so only the lower neighbour needs a count.
                STEP_LOWER: begin
                  if (search_kept == 4'd0) begin
                    best_count = window_count;
                  end else if (distance(window_count) < distance(count_kept)) begin
                    best_band  = search_kept - 1'b1;
                    best_count = window_count;
                  end
                  if (search_kept != 4'd15 && distance(count_above) < distance(best_count)) begin
                    best_band  = search_kept + 1'b1;
                    best_count = count_above;
                  end
                  band_code_next = best_band;
                  if (best_band == 4'd15 && best_count < TARGET) begin
                    band_step_next  = STEP_EDGE;
                    band_phase_next = BAND_SETTLE;
                    tap_next        = TAP_HIGH;
                  end else if (best_band == 4'd0 && best_count > TARGET) begin
                    band_step_next  = STEP_EDGE;
                    band_phase_next = BAND_SETTLE;
                    tap_next        = TAP_LOW;
                  end else begin
                    state_next = ST_TRIM;
                  end
                end

                default: begin
                  if ((tap == TAP_HIGH) ? (window_count >= TARGET) : (window_count <= TARGET)) begin
                    state_next = ST_TRIM;
                  end else begin
                    state_next      = ST_ERROR;
                    error_code_next = ERR_BAND;
                  end
                end
              endcase
            end

          default: band_phase_next = BAND_INIT;
        endcase

      // PUMP TRIM
      ST_TRIM, ST_RETRIM:
        case (trim_phase)
          TRIM_LOAD:
            if (trim_override) begin
              state_next     = trim_exit;
              trim_code_next = trim_override_value;
            end else begin
              trim_saved_next      = trim_code;
              trim_code_next       = 5'b10000;
              trim_kept_next       = 5'd0;
              trim_bit_next        = 3'd4;
              trim_any_high_next   = 1'b0;
              trim_zero_check_next = 1'b0;
              trim_phase_next      = TRIM_PRECHARGE;
            end

          TRIM_PRECHARGE:
            trim_phase_next = TRIM_INTEGRATE;

          TRIM_INTEGRATE:
            trim_phase_next = TRIM_STROBE;

          default: begin
            trim_phase_next = TRIM_PRECHARGE;
            if (trim_zero_check) begin
              if (cmp_out) begin
                state_next = trim_exit;
              end else begin
                state_next      = ST_ERROR;
                error_code_next = ERR_TRIM;
              end
            end else begin
              if (cmp_out) trim_result = trim_code;
              trim_kept_next     = trim_result;
              trim_any_high_next = trim_any_high | cmp_out;
              if (trim_bit != 3'd0) begin
                trim_bit_next  = trim_bit - 1'b1;
                trim_code_next = trim_result | (5'b00001 << (trim_bit - 1'b1));
              end else if (!trim_any_high_next) begin
                trim_zero_check_next = 1'b1;
                trim_code_next       = 5'd0;
              end else begin
                trim_code_next = trim_result;
                if (trim_result == 5'd31) begin
                  state_next      = ST_ERROR;
                  error_code_next = ERR_TRIM;
                end else begin
                  state_next = trim_exit;
                end
              end
            end
          end
        endcase

      // LOCK
      ST_ACQUIRE:
        if (window_done && window_count == TARGET) begin
          good_windows_next = good_windows + 1'b1;
          if (good_windows == 2'(LOCK_WINDOWS - 1)) state_next = ST_RETRIM;
        end else if (window_done) begin
          good_windows_next = 2'd0;
        end else if (delay == ACQUIRE_LAST) begin
          state_next      = ST_ERROR;
          error_code_next = ERR_ACQUIRE;
        end

      ST_LOCKED: ;

      ST_ERROR: ;

      default: state_next = ST_IDLE;
    endcase

    // LOSS OF LOCK
    if ((state == ST_LOCKED || state == ST_RETRIM) && window_done && window_count != TARGET) begin
      loss_event = 1'b1;
      if (state == ST_RETRIM) trim_code_next = trim_saved;
      if (ctrl_auto_relock) begin
        state_next       = ST_BAND;
        need_settle_next = 1'b1;
      end else begin
        state_next      = ST_ERROR;
        error_code_next = ERR_LOSS;
      end
    end

    if (loss_event) loss_of_lock_next = 1'b1;
    else if (clear_loss) loss_of_lock_next = 1'b0;

    // ENABLE AND START
    if (!ctrl_enable) begin
      state_next = ST_IDLE;
    end else if (start_pulse) begin
      state_next       = ST_BIAS;
      error_code_next  = ERR_NONE;
      need_settle_next = 1'b0;
    end

    // STEP ENTRY
    if (state_next != ST_BAND) band_phase_next = BAND_INIT;
    if (state_next != ST_TRIM && state_next != ST_RETRIM) trim_phase_next = TRIM_LOAD;
    if (state_next == ST_ACQUIRE && state != ST_ACQUIRE) begin
      window_restart    = 1'b1;
      good_windows_next = 2'd0;
    end

    if (state_next != state || band_phase_next != band_phase || start_pulse) delay_next = '0;
    else if (delay != DELAY_MAX) delay_next = delay + 1'b1;
    else delay_next = delay;
  end

  always_ff @(posedge clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state           <= ST_IDLE;
      error_code      <= ERR_NONE;
      loss_of_lock    <= 1'b0;
      delay           <= '0;
      band_phase      <= BAND_INIT;
      band_step       <= STEP_BINARY;
      band_code       <= 4'd8;
      search_bit      <= 2'd3;
      search_kept     <= 4'd0;
      count_kept      <= 8'd0;
      count_above     <= 8'd0;
      tap             <= TAP_MID;
      need_settle     <= 1'b0;
      trim_phase      <= TRIM_LOAD;
      trim_bit        <= 3'd4;
      trim_code       <= 5'd16;
      trim_kept       <= 5'd0;
      trim_saved      <= 5'd16;
      trim_any_high   <= 1'b0;
      trim_zero_check <= 1'b0;
      good_windows    <= 2'd0;
    end else begin
      state           <= state_next;
      error_code      <= error_code_next;
      loss_of_lock    <= loss_of_lock_next;
      delay           <= delay_next;
      band_phase      <= band_phase_next;
      band_step       <= band_step_next;
      band_code       <= band_code_next;
      search_bit      <= search_bit_next;
      search_kept     <= search_kept_next;
      count_kept      <= count_kept_next;
      count_above     <= count_above_next;
      tap             <= tap_next;
      need_settle     <= need_settle_next;
      trim_phase      <= trim_phase_next;
      trim_bit        <= trim_bit_next;
      trim_code       <= trim_code_next;
      trim_kept       <= trim_kept_next;
      trim_saved      <= trim_saved_next;
      trim_any_high   <= trim_any_high_next;
      trim_zero_check <= trim_zero_check_next;
      good_windows    <= good_windows_next;
    end
  end

  // OUTPUTS
  // Every analog control leaves a flop, so that no decode glitch reaches the
  // comparator strobe or the ring reset.
  always_ff @(posedge clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      bias_en  <= 1'b0;
      reg_en   <= 1'b0;
      ring_rst <= 1'b1;
      pump_en  <= 1'b0;
      preset   <= 1'b0;
      tsel     <= TAP_MID;
      band     <= 4'd8;
      trim     <= 5'd16;
      cal_rst  <= 1'b1;
      cal_clk  <= 1'b0;
      lock     <= 1'b0;
    end else begin
      bias_en  <= (state_next != ST_IDLE);
      reg_en   <= (state_next != ST_IDLE) && (state_next != ST_BIAS);
      ring_rst <= (state_next == ST_IDLE) || (state_next == ST_BIAS) || (state_next == ST_PRESET);
      pump_en  <= (state_next == ST_ACQUIRE) || (state_next == ST_LOCKED) || (state_next == ST_RETRIM);
      preset   <= (state_next == ST_PRESET) || (state_next == ST_BAND) ||
                  (state_next == ST_TRIM) || (state_next == ST_ERROR);
      tsel     <= ((state_next == ST_BAND) || (state_next == ST_TRIM)) ? tap_next : TAP_MID;
      band     <= band_override ? band_override_value : band_code_next;
      trim     <= trim_override ? trim_override_value : trim_code_next;
      cal_rst  <= (trim_phase_next != TRIM_INTEGRATE) && (trim_phase_next != TRIM_STROBE);
      cal_clk  <= (trim_phase_next == TRIM_STROBE);
      lock     <= (state_next == ST_LOCKED) || (state_next == ST_RETRIM);
    end
  end

endmodule
