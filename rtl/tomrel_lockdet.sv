// Lock and loss-of-lock detector
`timescale 1ns/1fs

module tomrel_lockdet #(
  parameter int WIDTH   = 12,
  parameter int WINDOW  = 64,
  parameter int WINDOWS = 4
) (
  input  logic             refclk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] fb_count,
  input  logic             acquire,
  input  logic             track,
  output logic             lock_found,
  output logic             lol
);

  logic [WIDTH-1:0] ref_count;
  logic [WIDTH-1:0] difference;
  logic [WIDTH-1:0] difference_lock;
  logic [WIDTH-1:0] window_start;
  logic [WIDTH-1:0] window_count;
  logic [6:0]       cycle;
  logic [2:0]       good_windows;
  logic             window_end;
  logic             count_ok;

  assign difference   = ref_count - fb_count;
  assign window_count = fb_count - window_start;
  assign window_end   = (cycle == 7'(WINDOW - 1));
  assign count_ok     = (window_count >= WIDTH'(WINDOW - 1)) && (window_count <= WIDTH'(WINDOW + 1));

  // Count reference edges
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n)
      ref_count <= '0;
    else
      ref_count <= ref_count + 1'b1;
  end

  // Find four windows with matching counts and a constant edge difference
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      difference_lock <= '0;
      window_start    <= '0;
      cycle           <= '0;
      good_windows    <= '0;
      lock_found      <= 1'b0;
    end else if (track) begin
      lock_found <= 1'b0;
    end else if (!acquire || difference != difference_lock) begin
      difference_lock <= difference;
      window_start    <= fb_count;
      cycle           <= '0;
      good_windows    <= '0;
      lock_found      <= 1'b0;
    end else if (window_end) begin
      window_start <= fb_count;
      cycle        <= '0;
      if (!count_ok) begin
        good_windows <= '0;
      end else if (good_windows == 3'(WINDOWS - 1)) begin
        good_windows <= '0;
        lock_found   <= 1'b1;
      end else begin
        good_windows <= good_windows + 1'b1;
      end
    end else begin
      cycle      <= cycle + 1'b1;
      lock_found <= 1'b0;
    end
  end

  // Any change of the edge difference while tracking is a cycle slip
  assign lol = track && (difference != difference_lock);

endmodule
