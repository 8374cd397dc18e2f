// Tomrel logic reset test
`timescale 1ns/1fs

module tomrel_reset_tb;

  logic       refclk;
  logic       rst_n;
  logic       fbclk;
  logic       reg_wr;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic       hold;
  logic       en;
  logic       ff_en;
  logic [6:0] band;
  logic [2:0] ratio;
  logic       divrstb;
  logic       oe;
  logic       track;
  logic       range_flag;

  // Short settling wait so that the search runs within the test
  tomrel_logic #(.SETTLE_CYCLES(20)) u_logic (
    .refclk, .rst_n, .fbclk, .reg_wr, .reg_addr, .reg_wdata, .reg_rdata,
    .hold, .en, .ff_en, .band, .ratio, .divrstb, .oe, .track, .range_flag
  );

  // Reference and a free-running feedback clock near the target
  initial refclk = 1'b0;
  always #5 refclk = ~refclk;
  initial fbclk = 1'b0;
  always #4.9 fbclk = ~fbclk;
  initial range_flag = 1'b0;

  int unknowns;
  int samples;
  bit judging;

  // Count every output bit that is unknown on a rising reference edge
  task automatic sample_outputs(input string when);
    logic [23:0] outputs;
    int          found;
    outputs = {hold, en, ff_en, band, ratio, divrstb, oe, track, reg_rdata};
    found   = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
    if (found != 0 && unknowns == 0)
      $display("unknown outputs %s at %0.1f ns: %b", when, $realtime, outputs);
    unknowns += found;
    samples++;
  endtask

  always @(posedge refclk) if (judging) sample_outputs("after reset");

  task automatic write_reg(input int address, input int data);
    @(negedge refclk);
    reg_wr    = 1'b1;
    reg_addr  = 2'(address);
    reg_wdata = 8'(data);
    @(negedge refclk);
    reg_wr    = 1'b0;
  endtask

  initial begin
    unknowns  = 0;
    samples   = 0;
    judging   = 1'b0;
    reg_wr    = 1'b0;
    reg_addr  = 2'd3;
    reg_wdata = 8'h00;

    // Reset from power-up with every flop unknown
    rst_n = 1'b0;
    repeat (4) @(posedge refclk);
    @(negedge refclk);
    rst_n   = 1'b1;
    judging = 1'b1;
    $display("reset released at %0.1f ns", $realtime);

    // Idle, then read every register
    repeat (50) @(posedge refclk);
    for (int address = 0; address < 4; address++) begin
      @(negedge refclk);
      reg_addr = 2'(address);
    end

    // Start the search and reset in the middle of it
    write_reg(1, 4);
    write_reg(0, 8'h07);
    repeat (400) @(posedge refclk);
    $display("state %0d before the second reset", u_logic.u_seq.state_code);
    @(negedge refclk);
    rst_n   = 1'b0;
    judging = 1'b0;
    repeat (2) @(posedge refclk);
    @(negedge refclk);
    rst_n   = 1'b1;
    judging = 1'b1;
    repeat (200) @(posedge refclk);

    $display("reset test: %0d samples", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
