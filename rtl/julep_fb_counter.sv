// FB edge counter, Gray coded in the FB domain and read in the REF domain.
`timescale 1ps / 1fs
module julep_fb_counter #(
  parameter int WIDTH = 8
) (
  input  logic             clk,        // REF
  input  logic             rst_n,      // released on a rising REF edge
  input  logic             fb,
  output logic [WIDTH-1:0] total       // FB edges so far, binary, REF domain
);

  logic [WIDTH-1:0] fb_binary;
  logic [WIDTH-1:0] fb_gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] sync_binary;

  // FB DOMAIN
  // The reset is released while ring_rst still holds the ring, so FB is quiet
  // and the asynchronous release cannot split the count.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary + 1'b1;
      fb_gray   <= (fb_binary + 1'b1) ^ ((fb_binary + 1'b1) >> 1);
    end
  end

  // SYNCHRONISER
  // Sample on the falling REF edge. In lock the FB edge sits within a few ps of
  // the rising edge, and sampling there makes windows read 31 or 33.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end
  end

  // BINARY COUNT
  for (genvar i = 0; i < WIDTH; i++) begin : gray_decode
    assign sync_binary[i] = ^gray_sync[WIDTH-1:i];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) total <= '0;
    else        total <= sync_binary;
  end

endmodule
