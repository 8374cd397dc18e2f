// Supply-regulated ring with its band bank
`timescale 1ns/1fs

module vco_model
  import tomrel_params_pkg::*;
  import tomrel_check_pkg::*;
#(
  parameter real VL_START_V = 0.3
) (
  input  real        vl,
  input  real        vc,
  input  logic [6:0] band,
  input  real        vt,
  input  real        temperature,
  input  real        trim,
  output logic       ring,
  output logic       ck
);

  real frequency;
  real mid;
  real rise;
  real fall;
  real at_vc;
  real vl_gain;
  real vt_gain;
  real scale;
  real vt_seen;
  real temperature_seen;

  // Table points of the selected band, read once per band change, as the
  // slopes from vmid to either window edge
  always @(band) begin
    mid  = band_mid_hz(int'(band));
    rise = (band_fast_hz(int'(band)) - mid) / (VMID_V - VC_MIN_V);
    fall = (mid - band_slow_hz(int'(band))) / (VC_MAX_V - VMID_V);
  end

  initial begin
    vl_gain          = KVL_HZ_PER_V / band_mid_hz(REF_BAND);
    vt_gain          = KVT_HZ_PER_V / band_mid_hz(REF_BAND);
    scale            = 1.0;
    vt_seen          = VT0_V;
    temperature_seen = TEMP_C;
  end

  // Die temperature drift against the corner's own, and the centring
  // current, both measured in the reference band and applied to every band
  task automatic update_scale();
    if (temperature < -40.0 || temperature > 105.0)
      model_fail($sformatf("die at %0.1f C, outside the measured -40 to 105 C", temperature));
    scale = temperature_scale(temperature) * (1.0 + vt_gain * (vt - VT0_V));
    if (scale <= 0.0)
      model_fail($sformatf("ring stopped by vt %0.4f V", vt));
    vt_seen          = vt;
    temperature_seen = temperature;
  endtask

  initial begin
    ring = 1'b0;
    forever begin
      // Without supply the ring does not start
      if (vl < VL_START_V) begin
        #1;
      end else begin
        if (vt != vt_seen || temperature != temperature_seen)
          update_scale();

        // Frequency at vc through the three table points; the ring follows
        // vl with the gain measured in the reference band. It is written
        // out here because it runs on every half period, where a function
        // call and its divisions cost Icarus about a fifth of its run time.
        if (vc < VMID_V)
          at_vc = mid + rise * (VMID_V - vc);
        else
          at_vc = mid - fall * (vc - VMID_V);
        frequency = at_vc * (1.0 + vl_gain * (vl - VL_V)) * scale * (1.0 + trim);
        if (frequency < 1e8)
          #1;
        else begin
          #(0.5e9 / frequency);
          ring = ~ring;
        end
      end
    end
  end

  assign ck = ring;

endmodule
