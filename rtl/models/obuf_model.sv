// Output buffer
`timescale 1ns/1fs

module obuf_model (
  input  logic ring,
  input  logic oe,
  output logic out
);

  // Held low while oe is low
  assign out = ring & oe;

endmodule
