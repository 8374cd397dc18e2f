// Regulator and its reference
`timescale 1ns/1fs

module ldo_model
  import tomrel_params_pkg::*;
#(
  parameter real STEP_NS = 0.5
) (
  input  real  ffx,
  input  logic ff_en,
  input  logic en,
  output real  vl0,
  output real  vl
);

  real  time_last;
  real  target_last;
  logic tick;
  real  step_ns;

  // The reference divider starts discharged after power-up (+cold)
  initial begin
    vl0         = $test$plusargs("cold") ? 0.0 : VL_V;
    vl          = 0.0;
    time_last   = 0.0;
    target_last = 0.0;
    tick        = 1'b0;
  end

  // Time step; long runs may take a coarser one with +step_ns, up to 1 ns.
  // vl holds between steps, and a 2 ns staircase delays the feed-forward
  // path enough to leave the ff loop ringing by 50 ps after lock.
  initial begin
    step_ns = STEP_NS;
    void'($value$plusargs("step_ns=%f", step_ns));
    if (step_ns > 1.0) step_ns = 1.0;
    forever #(step_ns) tick = ~tick;
  end

  // Settle vl0 on its bypass and vl at the regulator's bandwidth
  task automatic advance();
    real h;
    h = ($realtime - time_last) * 1e-9;
    if (h > 0.0) begin
      vl0       = VL_V + (vl0 - VL_V) * $exp(-h / HOLD_TAU_S);
      vl        = target_last + (vl - target_last) * $exp(-h * 2.0 * 3.14159265358979 * FLDO_HZ);
      time_last = $realtime;
    end
    target_last = !en ? 0.0 : ff_en ? ffx : vl0;
  endtask

  always @(ffx or ff_en or en or tick) advance();

endmodule
