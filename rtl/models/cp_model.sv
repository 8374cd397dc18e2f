// Charge pump
`timescale 1ns/1fs

module cp_model
  import tomrel_params_pkg::*;
#(
  parameter real REACH_V = PUMP_REACH_V
) (
  input  logic up,
  input  logic dn,
  input  real  vc,
  output real  icp
);

  real sink_share;
  real source_share;

  // Sink on up (the ring speeds up as vc falls), source on dn
  always @(up or dn or vc) begin
    sink_share   = (vc - (VC_MIN_V - REACH_V)) / REACH_V;
    source_share = ((VC_MAX_V + REACH_V) - vc) / REACH_V;

    // Lose headroom just beyond the control window
    if (sink_share > 1.0) sink_share = 1.0;
    if (sink_share < 0.0) sink_share = 0.0;
    if (source_share > 1.0) source_share = 1.0;
    if (source_share < 0.0) source_share = 0.0;

    icp = (dn ? ICP_DN_A * source_share : 0.0) - (up ? ICP_UP_A * sink_share : 0.0);
  end

endmodule
