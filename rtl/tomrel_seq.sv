// Start-up sequencer and band search
`timescale 1ns/1fs

module tomrel_seq #(
  parameter int WIDTH         = 12,
  parameter int SETTLE_CYCLES = 2000,
  parameter int TRIAL_WAIT    = 8,
  parameter int TRIAL_CYCLES  = 128,
  parameter int CHECK_CYCLES  = 256,
  parameter int LOCK_TIMEOUT  = 1024,
  parameter int EARLY_LOL     = 1024
) (
  input  logic             refclk,
  input  logic             rst_n,

  // Register block
  input  logic             enable,
  input  logic             start,
  input  logic             ff_en_request,
  input  logic             auto_relock,
  input  logic             band_override,
  input  logic [6:0]       band_request,
  input  logic [2:0]       ratio_request,
  output logic             locked,
  output logic             lol_event,
  output logic             cal_fail,
  output logic             busy,
  output logic [3:0]       state_code,

  // Feedback count and lock detector
  input  logic [WIDTH-1:0] fb_count,
  input  logic             lock_found,
  input  logic             lol,
  output logic             acquire,
  output logic             tracking,

  // Analog controls
  input  logic             range_flag,
  output logic             hold,
  output logic             en,
  output logic             ff_en,
  output logic [6:0]       band,
  output logic [2:0]       ratio,
  output logic             divrstb,
  output logic             oe,
  output logic             track
);

  typedef enum logic [3:0] {
    IDLE     = 4'd0,
    SETTLE   = 4'd1,
    TRIAL    = 4'd2,
    FINAL    = 4'd3,
    NEIGHBOR = 4'd4,
    RELEASE  = 4'd5,
    LOCKING  = 4'd6,
    LOCKED   = 4'd7,
    FF_CHECK = 4'd8,
    FAIL     = 4'd9,
    LOST     = 4'd10
  } state_t;

  localparam int TARGET = TRIAL_CYCLES;

  state_t           state;
  logic [15:0]      timer;
  logic [WIDTH-1:0] count_start;
  logic [WIDTH-1:0] count;
  logic [6:0]       code;
  logic [2:0]       bit_index;
  logic             code_measured;
  logic [WIDTH-1:0] code_count;
  logic             end_attempt;
  logic [15:0]      lock_age;
  logic             measure_done;
  logic [6:0]       trial_code;
  logic [6:0]       chosen_code;
  logic [WIDTH-1:0] chosen_count;
  logic             neighbor_nearer;
  logic             kept;
  logic [6:0]       next_code;
  logic [WIDTH-1:0] next_count;
  logic             next_measured;
  logic             divider_run;
  logic             range_meta;
  logic             range_sync;

  // Distance of a count from the target
  function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
    return (value > WIDTH'(TARGET)) ? value - WIDTH'(TARGET) : WIDTH'(TARGET) - value;
  endfunction

  // Count window of one trial: wait, then count fbclk edges
  assign count        = fb_count - count_start;
  assign measure_done = (timer == 16'(TRIAL_WAIT + TRIAL_CYCLES));
  assign trial_code   = code & ~(7'd1 << bit_index);

  // Result of the trial now ending
  assign kept          = (count <= WIDTH'(TARGET));
  assign next_code     = kept ? trial_code : code;
  assign next_count    = kept ? count : code_count;
  assign next_measured = kept || code_measured;

  // Keep the faster neighbour only when its count is strictly nearer
  assign neighbor_nearer = distance(count) < distance(code_count);
  assign chosen_code     = neighbor_nearer ? code - 7'd1 : code;
  assign chosen_count    = neighbor_nearer ? count : code_count;

  // Status decoded from the state
  assign locked     = (state == LOCKED || state == FF_CHECK);
  assign busy       = (state != IDLE && state != LOCKED && state != FAIL && state != LOST);
  assign acquire    = (state == LOCKING);
  assign tracking   = (state == LOCKED || state == FF_CHECK);
  assign state_code = state;

  // Register the analog controls, so a decode of several state bits
  // cannot glitch hold, oe or track; the divider release is delayed to match.
  // track is the lock detector's tracking condition one cycle later.
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      hold    <= 1'b1;
      en      <= 1'b0;
      oe      <= 1'b0;
      divrstb <= 1'b0;
      track   <= 1'b0;
    end else begin
      hold    <= !(state == LOCKING || state == LOCKED || state == FF_CHECK);
      en      <= (state != IDLE);
      oe      <= locked;
      divrstb <= divider_run;
      track   <= tracking;
    end
  end

  // Synchronise the centring path's range flag
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      range_meta <= 1'b0;
      range_sync <= 1'b0;
    end else begin
      range_meta <= range_flag;
      range_sync <= range_meta;
    end
  end

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      count_start   <= '0;
      code          <= 7'h7f;
      bit_index     <= 3'd6;
      code_measured <= 1'b0;
      code_count    <= '0;
      end_attempt   <= 1'b0;
      lock_age      <= '0;
      cal_fail      <= 1'b0;
      lol_event     <= 1'b0;
      ff_en         <= 1'b1;
      band          <= 7'h7f;
      ratio         <= 3'd4;
      divider_run   <= 1'b0;
    end else begin
      lol_event <= 1'b0;
      timer     <= timer + 1'b1;
      if (timer == 16'(TRIAL_WAIT))
        count_start <= fb_count;

      // Mode writes outside lock go straight to the regulator
      if (state != LOCKED && state != FF_CHECK)
        ff_en <= ff_en_request;

      if (!enable) begin
        state       <= IDLE;
        divider_run <= 1'b0;
      end else if (start) begin
        state       <= SETTLE;
        timer       <= '0;
        cal_fail    <= 1'b0;
        ratio       <= ratio_request;
        divider_run <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          // Hold vc at vmid until vl0, vl and vmid have settled
          SETTLE: begin
            divider_run <= 1'b0;
            if (timer >= 16'(SETTLE_CYCLES)) begin
              timer         <= '0;
              divider_run   <= 1'b1;
              code_measured <= 1'b0;
              end_attempt   <= 1'b0;
              if (band_override) begin
                band  <= band_request;
                state <= RELEASE;
              end else begin
                code      <= 7'h7f;
                bit_index <= 3'd6;
                band      <= 7'h7f & ~7'h40;
                state     <= TRIAL;
              end
            end
          end

          // Clear a bit for a faster band and keep it while the count stays at or under the target
          TRIAL: if (measure_done) begin
            timer         <= '0;
            code          <= next_code;
            code_count    <= next_count;
            code_measured <= next_measured;
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 1'b1;
              band      <= next_code & ~(7'd1 << (bit_index - 1'b1));
            end else if (!next_measured) begin
              band  <= next_code;
              state <= FINAL;
            end else if (next_code == 7'd0) begin
              band        <= 7'd0;
              end_attempt <= distance(next_count) > WIDTH'(1);
              state       <= RELEASE;
            end else begin
              band  <= next_code - 7'd1;
              state <= NEIGHBOR;
            end
          end

          // No trial was kept, so the slowest band itself is measured
          FINAL: if (measure_done) begin
            timer         <= '0;
            code_count    <= count;
            code_measured <= 1'b1;
            band          <= code - 7'd1;
            state         <= NEIGHBOR;
          end

          // Compare with the faster neighbour
          NEIGHBOR: if (measure_done) begin
            timer       <= '0;
            band        <= chosen_code;
            end_attempt <= (chosen_code == 7'd0 || chosen_code == 7'd127) && distance(chosen_count) > WIDTH'(1);
            state       <= RELEASE;
          end

          // Restart the divider on this edge and release hold with it
          RELEASE: begin
            if (divider_run) begin
              divider_run <= 1'b0;
            end else begin
              divider_run <= 1'b1;
              timer       <= '0;
              state       <= LOCKING;
            end
          end

          LOCKING: begin
            if (lock_found) begin
              lock_age <= '0;
              state    <= LOCKED;
            end else if (timer >= 16'(LOCK_TIMEOUT)) begin
              cal_fail <= 1'b1;
              state    <= FAIL;
            end
          end

          // Lost lock, or vt near the end of its range: an early loss after
          // an end-code attempt fails calibration
          LOCKED, FF_CHECK: begin
            if (lock_age != 16'hffff)
              lock_age <= lock_age + 1'b1;
            if (lol || range_sync) begin
              lol_event <= 1'b1;
              timer     <= '0;
              if (end_attempt && lock_age < 16'(EARLY_LOL)) begin
                cal_fail <= 1'b1;
                state    <= FAIL;
              end else if (auto_relock) begin
                divider_run <= 1'b0;
                state       <= SETTLE;
              end else begin
                state <= LOST;
              end
            end else if (ff_en_request != ff_en) begin
              ff_en <= ff_en_request;
              timer <= '0;
              state <= FF_CHECK;
            end else if (state == FF_CHECK && timer >= 16'(CHECK_CYCLES)) begin
              state <= LOCKED;
            end
          end

          FAIL, LOST: ;

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
