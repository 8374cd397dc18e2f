// Feedback edge counter
`timescale 1ns/1fs

module tomrel_fbcount #(
  parameter int WIDTH = 12
) (
  input  logic             refclk,
  input  logic             rst_n,
  input  logic             fbclk,
  output logic [WIDTH-1:0] fb_count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  // Count fbclk edges, Gray copy registered
  always_ff @(posedge fbclk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end
  end

  // Sample on the falling reference edge, half a period away from locked fbclk edges
  always_ff @(negedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Convert back to binary
  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
      value[bit_index] = value[bit_index + 1] ^ code[bit_index];
    return value;
  endfunction

  assign fb_count = gray_to_binary(gray_sync);

endmodule
