// Divide-by-4 prescaler with reset
`timescale 1ns/1fs

module prescaler_model (
  input  logic ck,
  input  logic rstb,
  output logic q
);

  logic [1:0] sync;
  logic [1:0] count;

  // Release the reset on ck, so every stage starts together; one process
  // for both, because it wakes on every ring cycle
  always @(posedge ck or negedge rstb) begin
    if (!rstb) begin
      sync  <= 2'b00;
      count <= 2'd0;
    end else begin
      sync <= {sync[0], 1'b1};
      if (sync[1])
        count <= count + 2'd1;
    end
  end

  assign q = count[1];

endmodule
