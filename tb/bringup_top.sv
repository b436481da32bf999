// Bring-up top: julep_ctrl closed around the real-number models, its APB port driven from C through DPI.
`timescale 1ps / 1fs

module bringup_top;

  localparam longint unsigned RESET_CYCLES = 8;  // REF cycles held in reset
  localparam longint unsigned BOOT_CYCLES = 8;   // REF cycles from reset release to the first access

  // REF AND RESET
  logic clk;
  logic rst_n;
  longint unsigned cycle;

  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    cycle = 0;
  end

  always #2ns clk = ~clk;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (cycle == RESET_CYCLES) rst_n <= 1'b1;
  end

  // APB
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [5:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  // CONTROLLER AND MODELS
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
  // The firmware reads lock through STATUS, and the voltages are left for a debugger.
  /* verilator lint_off UNUSEDSIGNAL */
  logic       lock;
  real        vctrl;
  real        vreg;
  /* verilator lint_on UNUSEDSIGNAL */

  julep_ctrl ctrl (
    .clk, .rst_n, .fb, .cmp_out,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .bias_en, .reg_en, .ring_rst, .pump_en, .preset, .tsel, .band, .trim, .nsel,
    .cal_rst, .cal_clk, .lock
  );

  // +ring_dead stops every ring edge, which must end in error 1
  initial
    if ($test$plusargs("ring_dead")) julep_params::ring_dead = 1'b1;

  // The models load +params=FILE themselves and stop the run if it is unusable.
  julep_analog analog (
    .power(1'b1), .ref_clk(clk),
    .bias_en, .reg_en, .ring_rst, .pump_en, .preset, .tsel, .band, .trim, .nsel,
    .cal_rst, .cal_clk, .fb, .cmp_out, .vctrl, .vreg
  );

  // DPI MAILBOX
  // C posts one request at a time and steps the simulation until served equals posted.
  int unsigned posted;
  int unsigned served;
  bit          request_write;
  bit [5:0]    request_addr;
  bit [31:0]   request_data;
  bit [31:0]   reply_data;
  bit          reply_error;

  export "DPI-C" function bringup_apb_post;
  export "DPI-C" function bringup_apb_done;
  export "DPI-C" function bringup_cycle;
  export "DPI-C" function bringup_now_us;

  function void bringup_apb_post(input bit write, input int addr, input int data);
    request_write = write;
    request_addr = addr[5:0];
    request_data = data;
    posted = posted + 1;
  endfunction

  function bit bringup_apb_done(output int data, output bit error);
    data = reply_data;
    error = reply_error;
    return served == posted;
  endfunction

  function longint bringup_cycle();
    return cycle;
  endfunction

  function real bringup_now_us();
    return $realtime / 1us;
  endfunction

  // APB MASTER
  typedef enum logic [1:0] {IDLE, SETUP, ACCESS} phase_t;
  phase_t phase;

  initial begin
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
    posted = 0;
    served = 0;
    phase = IDLE;
  end

  always @(posedge clk) begin
    case (phase)
      IDLE:
        if (cycle > RESET_CYCLES + BOOT_CYCLES && served != posted) begin
          psel <= 1'b1;
          pwrite <= request_write;
          paddr <= request_addr;
          pwdata <= request_write ? request_data : 32'd0;
          phase <= SETUP;
        end
      SETUP: begin
        penable <= 1'b1;
        phase <= ACCESS;
      end
      ACCESS:
        if (pready) begin
          reply_data <= prdata;
          reply_error <= pslverr;
          psel <= 1'b0;
          penable <= 1'b0;
          served <= served + 1;
          phase <= IDLE;
        end
      default: phase <= IDLE;
    endcase
  end

endmodule
