// Register block
`timescale 1ns/1fs

module tomrel_regs (
  input  logic       refclk,
  input  logic       rst_n,

  // Byte interface, sampled on the rising reference edge
  input  logic       reg_wr,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  // Control
  output logic       enable,
  output logic       start,
  output logic       ff_en,
  output logic       auto_relock,
  output logic       band_override,
  output logic [2:0] ratio,
  output logic [6:0] band,

  // Status
  input  logic       locked,
  input  logic       lol_event,
  input  logic       cal_fail,
  input  logic       busy,
  input  logic [3:0] state_code,
  input  logic [6:0] band_now
);

  localparam logic [1:0] CTRL   = 2'd0;
  localparam logic [1:0] RATIO  = 2'd1;
  localparam logic [1:0] BAND   = 2'd2;
  localparam logic [1:0] STATUS = 2'd3;

  logic lol_sticky;
  logic ratio_refused;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      start         <= 1'b0;
      ff_en         <= 1'b1;
      auto_relock   <= 1'b0;
      band_override <= 1'b0;
      ratio         <= 3'd4;
      ratio_refused <= 1'b0;
      band          <= 7'd0;
      lol_sticky    <= 1'b0;
    end else begin
      start <= 1'b0;

      // Set the sticky loss-of-lock flag, writing one clears it
      if (lol_event)
        lol_sticky <= 1'b1;
      else if (reg_wr && reg_addr == STATUS && reg_wdata[1])
        lol_sticky <= 1'b0;

      if (reg_wr) begin
        case (reg_addr)
          CTRL: begin
            enable        <= reg_wdata[0];
            start         <= reg_wdata[1];
            ff_en         <= reg_wdata[2];
            auto_relock   <= reg_wdata[3];
            band_override <= reg_wdata[4];
          end

          // Refuse codes 5 to 7, which would divide by more than 32
          RATIO: begin
            if (reg_wdata[2:0] > 3'd4) begin
              ratio_refused <= 1'b1;
            end else begin
              ratio         <= reg_wdata[2:0];
              ratio_refused <= 1'b0;
            end
          end

          BAND: band <= reg_wdata[6:0];

          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (reg_addr)
      CTRL:    reg_rdata = {3'b000, band_override, auto_relock, ff_en, 1'b0, enable};
      RATIO:   reg_rdata = {ratio_refused, 4'b0000, ratio};
      BAND:    reg_rdata = {1'b0, band_now};
      default: reg_rdata = {state_code, busy, cal_fail, lol_sticky, locked};
    endcase
  end

endmodule
