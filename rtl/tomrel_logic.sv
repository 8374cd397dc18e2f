// Tomrel control logic
`timescale 1ns/1fs

module tomrel_logic #(
  parameter int SETTLE_CYCLES = 2000
) (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic       fbclk,

  input  logic       reg_wr,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic       hold,
  output logic       en,
  output logic       ff_en,
  output logic [6:0] band,
  output logic [2:0] ratio,
  output logic       divrstb,
  output logic       oe,

  // Centring path
  output logic       track,
  input  logic       range_flag
);

  localparam int WIDTH = 12;

  logic             enable;
  logic             start;
  logic             ff_en_request;
  logic             auto_relock;
  logic             band_override;
  logic [2:0]       ratio_request;
  logic [6:0]       band_request;
  logic             locked;
  logic             lol_event;
  logic             cal_fail;
  logic             busy;
  logic [3:0]       state_code;
  logic [WIDTH-1:0] fb_count;
  logic             lock_found;
  logic             lol;
  logic             acquire;
  logic             tracking;

  tomrel_regs u_regs (
    .refclk, .rst_n, .reg_wr, .reg_addr, .reg_wdata, .reg_rdata,
    .enable, .start, .ff_en(ff_en_request), .auto_relock, .band_override,
    .ratio(ratio_request), .band(band_request),
    .locked, .lol_event, .cal_fail, .busy, .state_code, .band_now(band)
  );

  tomrel_fbcount #(.WIDTH(WIDTH)) u_fbcount (
    .refclk, .rst_n, .fbclk, .fb_count
  );

  tomrel_lockdet #(.WIDTH(WIDTH)) u_lockdet (
    .refclk, .rst_n, .fb_count, .acquire, .track(tracking), .lock_found, .lol
  );

  tomrel_seq #(.WIDTH(WIDTH), .SETTLE_CYCLES(SETTLE_CYCLES)) u_seq (
    .refclk, .rst_n,
    .enable, .start, .ff_en_request, .auto_relock, .band_override, .band_request, .ratio_request,
    .locked, .lol_event, .cal_fail, .busy, .state_code,
    .fb_count, .lock_found, .lol, .acquire, .tracking,
    .range_flag, .hold, .en, .ff_en, .band, .ratio, .divrstb, .oe, .track
  );

endmodule
