// Centring transconductor, C_T and range flag
`timescale 1ns/1fs

module center_model
  import tomrel_params_pkg::*;
  import tomrel_check_pkg::*;
#(
  parameter real STEP_NS = 5.0
) (
  input  real  vc,
  input  real  vmid,
  input  logic track,
  input  logic hold,
  output real  vt,
  output logic range_flag,

  // Bench force on vt, released while negative
  input  real  vt_force
);

  real  time_last;
  real  error_last;
  logic track_last;
  logic hold_last;
  logic both_high;
  logic at_end;
  logic tick;

  initial begin
    vt         = VT0_V;
    range_flag = 1'b0;
    time_last  = 0.0;
    error_last = 0.0;
    track_last = 1'b0;
    hold_last  = 1'b1;
    both_high  = 1'b0;
    at_end     = 1'b0;
    tick       = 1'b0;
  end

  always #(STEP_NS) tick = ~tick;

  // Integrate the transconductor's current on C_T since the last step; vt
  // falls while vc sits above vmid. vc is sampled every 5 ns, not on each
  // filter step, to save events; the pump's pulses move it for only a few
  // nanoseconds, which the slow integrator averages out.
  task automatic advance();
    real h;
    h = ($realtime - time_last) * 1e-9;
    if (track_last && !hold_last)
      vt = vt - CENTER_GM_S / CENTER_CT_F * error_last * h;

    // Preset on hold, bench force, and the output's own headroom
    if (hold)
      vt = VT0_V;
    if (vt_force >= 0.0)
      vt = vt_force;
    if (vt < VT_LOW_V) vt = VT_LOW_V;
    if (vt > VT_HIGH_V) vt = VT_HIGH_V;
    range_flag = (vt < FLAG_LOW_V) || (vt > FLAG_HIGH_V);

    // Check once on entry: track never with hold, and the logic drops track before vt runs out of range
    if (track && hold && !both_high)
      model_fail("track and hold high together");
    both_high = track && hold;
    if (track && vt_force < 0.0 && (vt <= VT_LOW_V || vt >= VT_HIGH_V) && !at_end)
      model_fail($sformatf("vt %0.4f V at the end of its range while track is high", vt));
    at_end = track && vt_force < 0.0 && (vt <= VT_LOW_V || vt >= VT_HIGH_V);

    time_last  = $realtime;
    error_last = vc - vmid - CENTER_OFFSET_V;
    track_last = track;
    hold_last  = hold;
  endtask

  always @(track or hold or vt_force or tick) advance();

endmodule
