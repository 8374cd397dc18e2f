// Loop filter with hold network and feed-forward capacitor
`timescale 1ns/1fs

module lpf_model
  import tomrel_params_pkg::*;
  import tomrel_check_pkg::*;
#(
  parameter real STEP_NS = 0.5
) (
  input  real  icp,
  input  real  vl0,
  input  logic hold,
  output real  vc,
  output real  v1,
  output real  ffx,
  output real  vmid
);

  real  u;
  real  time_last;
  real  icp_last;
  logic hold_last;
  logic tick;
  real  step_ns;
  real  vc_start;

  // Start settled at vmid, or discharged after power-up (+cold), or from +vc_start
  initial begin
    vc_start = $test$plusargs("cold") ? 0.0 : VMID_V;
    if ($value$plusargs("vc_start=%f", vc_start))
      $display("lpf: vc starts at %0.3f V", vc_start);
    vmid      = VMID_V;
    vc        = vc_start;
    v1        = vc_start;
    ffx       = $test$plusargs("cold") ? 0.0 : VL_V;
    u         = vc_start - ffx;
    time_last = 0.0;
    icp_last  = 0.0;
    hold_last = 1'b1;
    tick      = 1'b0;
  end

  // Time step; long runs may take a coarser one with +step_ns
  initial begin
    step_ns = STEP_NS;
    void'($value$plusargs("step_ns=%f", step_ns));
    forever #(step_ns) tick = ~tick;
  end

  // Backward-Euler step of vc, C1 node and C_HF over the time since the last event
  task automatic advance();
    real h, g1, g_hold, g_hf, a1, b1, a_hf, b_hf, vc_next;
    h = ($realtime - time_last) * 1e-9;
    if (h > 0.0) begin
      if (hold_last && icp_last != 0.0)
        model_fail($sformatf("pump current %0.2e A while hold is high", icp_last));
      g1      = 1.0 / R1_OHM;
      g_hold  = hold_last ? 1.0 / RHOLD_OHM : 0.0;
      g_hf    = 1.0 / RHF_OHM;
      a1      = (C1_F / h) / (C1_F / h + g1);
      b1      = g1 / (C1_F / h + g1);
      a_hf    = (CHF_F / h) / (CHF_F / h + g_hf);
      b_hf    = g_hf / (CHF_F / h + g_hf);
      vc_next = (C2_F * vc / h + icp_last + g1 * a1 * v1 + g_hold * VMID_V
                 + CHF_F / h * ((1.0 - a_hf) * u + b_hf * vl0))
              / (C2_F / h + g1 * (1.0 - b1) + g_hold + CHF_F * b_hf / h);
      v1        = a1 * v1 + b1 * vc_next;
      u         = a_hf * u + b_hf * (vc_next - vl0);
      vc        = vc_next;
      ffx       = vc_next - u;
      time_last = $realtime;
    end
    icp_last  = icp;
    hold_last = hold;
  endtask

  always @(icp or hold or tick) advance();

endmodule
