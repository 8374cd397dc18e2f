// Loadable divide-by-M counter
`timescale 1ns/1fs

module counter_model (
  input  logic       ck4,
  input  logic [2:0] m,
  input  logic       rstb,
  input  logic       slip_ahead,
  input  logic       slip_behind,
  output logic       fb
);

  logic [1:0] sync;
  logic [3:0] count;
  logic [3:0] modulus;
  logic [3:0] next;
  logic       extra;
  logic       skip;
  logic       inserted;
  logic       dropped;
  logic       wrapped;

  assign modulus = 4'd4 + {1'b0, m};
  assign next    = (count == 4'd0) ? modulus - 4'd1 : count - 4'd1;

  // Release the reset on ck4, so every bit starts on the same edge
  always @(posedge ck4 or negedge rstb) begin
    if (!rstb)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};
  end

  // Test requests: one extra feedback edge, or one missing
  always @(posedge slip_ahead) extra = 1'b1;
  always @(posedge slip_behind) skip = 1'b1;
  initial begin
    extra    = 1'b0;
    skip     = 1'b0;
    inserted = 1'b0;
    dropped  = 1'b0;
  end

  // Preload so that the first edge comes N ring cycles after the release
  always @(posedge ck4 or negedge rstb) begin
    if (!rstb) begin
      count   <= modulus - 4'd3;
      fb      <= 1'b0;
      wrapped <= 1'b0;
    end else if (sync[1]) begin
      count <= next;
      if (count == 4'd0)
        wrapped <= 1'b1;

      // A dropped edge keeps fb low for one whole period
      if (count == 4'd0) begin
        dropped = skip;
        skip    = 1'b0;
      end

      // An inserted edge cuts the high half short and rises again
      if (dropped) begin
        fb <= 1'b0;
      end else if (extra && next == modulus - 4'd2) begin
        fb       <= 1'b0;
        extra    = 1'b0;
        inserted = 1'b1;
      end else if (inserted) begin
        fb       <= 1'b1;
        inserted = 1'b0;
      end else begin
        fb <= (wrapped || count == 4'd0) && (next >= modulus - (modulus >> 1));
      end
    end
  end

endmodule
