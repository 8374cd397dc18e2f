// Supply-regulated ring with its band bank
`timescale 1ns/1fs

module vco_model
  import tomrel_params_pkg::*;
#(
  parameter real VL_START_V = 0.3
) (
  input  real        vl,
  input  real        vc,
  input  logic [5:0] band,
  input  real        trim,
  output logic       ring,
  output logic       ck
);

  real frequency;
  real mid;
  real fast;
  real slow;
  real vl_gain;

  // Table points of the selected band, read once per band change
  always @(band) begin
    mid  = band_mid_hz(int'(band));
    fast = band_fast_hz(int'(band));
    slow = band_slow_hz(int'(band));
  end

  initial vl_gain = KVL_HZ_PER_V / band_mid_hz(REF_BAND);

  // Frequency at vc through the three table points; the ring follows vl
  // with the gain measured in the reference band
  function automatic real ring_frequency();
    real at_vc;
    if (vc < VMID_V)
      at_vc = mid + (fast - mid) * (VMID_V - vc) / (VMID_V - VC_MIN_V);
    else
      at_vc = mid - (mid - slow) * (vc - VMID_V) / (VC_MAX_V - VMID_V);
    return at_vc * (1.0 + vl_gain * (vl - VL_V)) * (1.0 + trim);
  endfunction

  initial begin
    ring = 1'b0;
    forever begin
      frequency = ring_frequency();

      // Without supply the ring does not start
      if (vl < VL_START_V || frequency < 1e8)
        #1;
      else begin
        #(0.5e9 / frequency);
        ring = ~ring;
      end
    end
  end

  assign ck = ring;

endmodule
