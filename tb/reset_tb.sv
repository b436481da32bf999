// Reset test of julep_ctrl: every output must be known at every clock edge.
`timescale 1ps / 1fs
module reset_tb;

  localparam time REF_HALF     = 2000;   // 250 MHz
  localparam time FB_HALF      = 2000;   // FB at N*fref, so the sequence can lock
  localparam int  RESET_CYCLES = 16;
  localparam int  IDLE_CYCLES  = 300;
  localparam int  RUN_CYCLES   = 3000;
  localparam int  REPORT_LIMIT = 20;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        fb;
  logic        cmp_out;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [5:0]  paddr;
  logic [31:0] pwdata;

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        bias_en;
  logic        reg_en;
  logic        ring_rst;
  logic        pump_en;
  logic        preset;
  logic [1:0]  tsel;
  logic [3:0]  band;
  logic [4:0]  trim;
  logic [1:0]  nsel;
  logic        cal_rst;
  logic        cal_clk;
  logic        lock;

  julep_ctrl dut (.*);

  // CLOCKS
  always #REF_HALF clk = ~clk;

  logic fb_run = 1'b0;
  initial begin
    fb = 1'b0;
    #700;   // FB edges 700 ps after REF, away from both REF edges
    forever begin
      #FB_HALF fb = fb_run ? ~fb : 1'b0;
    end
  end

  // CHECKER
  int  unknown_outputs = 0;
  bit  checking        = 1'b0;
  string phase         = "start";

  wire [60:0] outputs = {prdata, pready, pslverr, bias_en, reg_en, ring_rst, pump_en, preset,
                         tsel, band, trim, nsel, cal_rst, cal_clk, lock};

  always @(posedge clk or negedge clk) begin
    if (checking && $isunknown(outputs)) begin
      unknown_outputs++;
      if (unknown_outputs <= REPORT_LIMIT)
        $display("%t %s: unknown output %b", $realtime, phase, outputs);
    end
  end

  // APB
  task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
    @(posedge clk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge clk);
    penable <= 1'b1;
    @(posedge clk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address);
    @(posedge clk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b0; paddr <= address;
    @(posedge clk);
    penable <= 1'b1;
    @(posedge clk);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  task automatic drive_idle();
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = 6'h00; pwdata = 32'h0;
    cmp_out = 1'b0;
  endtask

  task automatic drive_unknown();
    psel = 1'bx; penable = 1'bx; pwrite = 1'bx; paddr = 'x; pwdata = 'x;
    cmp_out = 1'bx;
  endtask

  // The comparator toggles on each strobe so the trim search takes both branches.
  always @(posedge cal_clk) if (!$isunknown(cmp_out)) cmp_out <= ~cmp_out;

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // DRIVEN INPUTS
    phase = "reset, inputs driven";
    rst_n = 1'b0;
    drive_idle();
    repeat (2) @(posedge clk);
    checking = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk);

    #(REF_HALF / 2) rst_n = 1'b1;
    phase = "idle after reset";
    repeat (IDLE_CYCLES) @(posedge clk);

    phase = "register reads";
    for (int address = 0; address < 64; address += 4) apb_read(6'(address));
    apb_read(6'h01);

    phase = "sequence";
    fb_run = 1'b1;
    apb_write(6'h00, 32'h0000_0013);   // enable, start, N = 10, auto relock
    repeat (RUN_CYCLES) @(posedge clk);
    $display("sequence reached state %0d, error %0d, lock %b",
             dut.state, dut.error_code, lock);

    // Assert the reset between clock edges to check that it acts at once.
    phase = "reset asserted mid-cycle";
    #(REF_HALF / 3) rst_n = 1'b0;
    #1;
    if ($isunknown(outputs) || bias_en || lock || !ring_rst) begin
      unknown_outputs++;
      $display("%t %s: outputs not in reset %b", $realtime, phase, outputs);
    end

    // UNKNOWN INPUTS
    // psel is the only APB input that must be defined out of reset, and cmp_out
    // is only read during a trim.
    phase = "reset, inputs unknown";
    fb_run = 1'b0;
    drive_unknown();
    force fb = 1'bx;
    repeat (RESET_CYCLES) @(posedge clk);
    release fb;
    fb = 1'b0;
    psel = 1'b0;

    #(REF_HALF / 2) rst_n = 1'b1;
    phase = "idle after reset, inputs unknown";
    repeat (IDLE_CYCLES) @(posedge clk);

    checking = 1'b0;
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
