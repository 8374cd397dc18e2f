// Real-number model of the analog IP
`timescale 1ns/1fs

module tomrel_pll_model
  import tomrel_params_pkg::*;
  import tomrel_check_pkg::*;
(
  input  logic       refclk,
  input  logic       hold,
  input  logic       en,
  input  logic       ff_en,
  input  logic [6:0] band,
  input  logic [2:0] ratio,
  input  logic       divrstb,
  input  logic       oe,
  input  logic       track,
  output logic       fbclk,
  output logic       clkout,
  output logic       range_flag,

  // Die temperature, bench controls and probes
  input  real        temperature,
  input  real        trim,
  input  real        vt_force,
  input  logic       slip_ahead,
  input  logic       slip_behind,
  output real        vc,
  output real        vc_average,
  output real        vl,
  output real        vt
);

  logic up;
  logic dn;
  real  icp;
  real  ffx;
  real  vl0;
  real  vmid;
  logic ring;
  logic ck;
  logic ck4;

  pfd_model u_pfd (.refclk, .fb(fbclk), .hold, .up, .dn);

  cp_model u_cp (.up, .dn, .vc, .icp);

  lpf_model u_lpf (.icp, .vl0, .hold, .vc, .v1(vc_average), .ffx, .vmid);

  ldo_model u_ldo (.ffx, .ff_en, .en, .vl0, .vl);

  center_model u_center (.vc, .vmid, .track, .hold, .vt, .range_flag, .vt_force);

  vco_model u_vco (.vl, .vc, .band, .vt, .temperature, .trim, .ring, .ck);

  prescaler_model u_pre (.ck, .rstb(divrstb), .q(ck4));

  counter_model u_cnt (.ck4, .m(ratio), .rstb(divrstb), .slip_ahead, .slip_behind, .fb(fbclk));

  obuf_model u_obuf (.ring, .oe, .out(clkout));

  // Check vl and vc settled when the divider starts a count with hold high
  always @(posedge divrstb) begin
    if (hold && (vl < VL_V - 0.002 || vl > VL_V + 0.002))
      model_fail($sformatf("vl %0.4f V not settled when the count starts", vl));
    if (hold && (vc < VMID_V - 0.002 || vc > VMID_V + 0.002))
      model_fail($sformatf("vc %0.4f V not at vmid when the count starts", vc));
    if (hold && vt != VT0_V)
      model_fail($sformatf("vt %0.4f V not at its preset when the count starts", vt));
  end

  // Check the control window while the clock is out; the C1 node is used,
  // so pump pulses riding on vc do not trip it
  always @(posedge refclk) begin
    if (oe && (vc_average < VC_MIN_V || vc_average > VC_MAX_V))
      window_fail($sformatf("vc %0.4f V outside the window while locked", vc_average));
  end

endmodule
