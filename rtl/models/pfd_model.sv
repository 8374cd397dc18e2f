// Phase-frequency detector
`timescale 1ns/1fs

module pfd_model #(
  parameter real RESET_NS = 0.06
) (
  input  logic refclk,
  input  logic fb,
  input  logic hold,
  output logic up,
  output logic dn
);

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  // Set on each edge unless held
  always @(posedge refclk) if (!hold) up = 1'b1;
  always @(posedge fb) if (!hold) dn = 1'b1;

  // Hold keeps both flip-flops in reset
  always @(posedge hold) begin
    up = 1'b0;
    dn = 1'b0;
  end

  // Reset both after the delayed AND
  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      #(RESET_NS);
      up = 1'b0;
      dn = 1'b0;
    end
  end

endmodule
