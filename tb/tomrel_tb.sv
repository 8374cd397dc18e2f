// Tomrel logic testbench
`timescale 1ns/1fs

module tomrel_tb;
  import tomrel_params_pkg::*;
  import tomrel_check_pkg::*;

  localparam real REF_NS       = 10.0;
  localparam int  CTRL         = 0;
  localparam int  RATIO        = 1;
  localparam int  BAND         = 2;
  localparam int  STATUS       = 3;
  localparam int  ENABLE       = 8'h01;
  localparam int  START        = 8'h02;
  localparam int  FF_ON        = 8'h04;
  localparam int  AUTO_RELOCK  = 8'h08;
  localparam int  OVERRIDE     = 8'h10;
  localparam int  S_LOCKED     = 8'h01;
  localparam int  S_LOL        = 8'h02;
  localparam int  S_CAL_FAIL   = 8'h04;
  localparam int  STATE_LOCKED = 7;
  localparam int  STATE_CHECK  = 8;
  localparam int  STATE_FAIL   = 9;
  localparam int  STATE_LOST   = 10;
  localparam int  RAMP_STEPS   = 1000;
  localparam int  SLOWEST      = BAND_COUNT - 1;

  logic       refclk;
  logic       rst_n;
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
  logic       fbclk;
  logic       clkout;
  real        die_c;
  real        trim;
  real        vt_force = -1.0;
  logic       slip_ahead;
  logic       slip_behind;
  real        vc;
  real        vc_average;
  real        vl;
  real        vt;

  tomrel_logic u_logic (
    .refclk, .rst_n, .fbclk, .reg_wr, .reg_addr, .reg_wdata, .reg_rdata,
    .hold, .en, .ff_en, .band, .ratio, .divrstb, .oe, .track, .range_flag
  );

  tomrel_pll_model u_pll (
    .refclk, .hold, .en, .ff_en, .band, .ratio, .divrstb, .oe, .track, .fbclk, .clkout, .range_flag,
    .temperature(die_c), .trim, .vt_force, .slip_ahead, .slip_behind, .vc, .vc_average, .vl, .vt
  );

  // Reference with rising edges at 5 ns + k * 10 ns
  initial refclk = 1'b0;
  always #(REF_NS / 2) refclk = ~refclk;

  // Check bookkeeping
  string case_name;
  int    checks;
  int    failures;

  task automatic check(input string name, input bit pass, input string detail = "");
    checks++;
    if (!pass) failures++;
    $display("CHECK %-8s %s %s", pass ? "PASS" : "FAIL", name, detail);
  endtask

  // Register access on the byte interface
  task automatic write_reg(input int address, input int data);
    @(negedge refclk);
    reg_wr    = 1'b1;
    reg_addr  = 2'(address);
    reg_wdata = 8'(data);
    @(negedge refclk);
    reg_wr    = 1'b0;
    reg_addr  = 2'(STATUS);
  endtask

  task automatic read_reg(input int address, output int data);
    @(negedge refclk);
    reg_addr = 2'(address);
    #0.1;
    data     = int'(reg_rdata);
    reg_addr = 2'(STATUS);
  endtask

  // Wait for status bits, a timeout in microseconds
  task automatic wait_status(input int mask, input int value, input real timeout_us, output bit seen);
    int  data;
    real deadline;
    deadline = $realtime + timeout_us * 1000.0;
    seen     = 1'b0;
    while (!seen && $realtime < deadline) begin
      read_reg(STATUS, data);
      if ((data & mask) == value) seen = 1'b1;
    end
  endtask

  task automatic wait_us(input real microseconds);
    #(microseconds * 1000.0);
  endtask

  // Phase of fbclk against the reference grid, and a count of settled edges
  real phase_error_ns;
  int  phase_ok_edges;
  int  fb_edges;
  function automatic real grid_error(input real t);
    return t - ($floor((t - REF_NS / 2) / REF_NS + 0.5) * REF_NS + REF_NS / 2);
  endfunction

  always @(posedge fbclk) begin
    phase_error_ns = grid_error($realtime);
    fb_edges++;
    if (phase_error_ns < 1.0 && phase_error_ns > -1.0)
      phase_ok_edges++;
    else
      phase_ok_edges = 0;
  end

  // oe may only rise on a loop whose edges have settled
  int oe_early;
  int oe_rises;
  int clk_while_off;
  int unknown_outputs;
  int clkout_edges;
  bit reset_done;
  int clkout_before_oe;
  always @(posedge oe) begin
    oe_rises++;
    if (phase_ok_edges < 16) oe_early++;
  end

  // clkout edges are counted only while a case asks, to save an event on
  // every ring cycle of the long runs
  bit count_clkout;
  always begin
    wait (count_clkout);
    @(posedge clkout);
    if (count_clkout) clkout_edges++;
  end

  // Any edge while oe is low; one made by oe's own rise while the ring is high is not counted
  always begin
    wait (!oe);
    @(posedge clkout or posedge oe);
    if (!oe) begin
      clk_while_off++;
      if (oe_rises == 0) clkout_before_oe++;
    end
  end
  always @(posedge refclk) begin
    if (reset_done && (^{hold, en, ff_en, band, ratio, divrstb, oe, track, reg_rdata}) === 1'bx) begin
      if (unknown_outputs == 0)
        $display("unknown output: hold %b en %b ff_en %b band %b ratio %b divrstb %b oe %b track %b rdata %b",
                 hold, en, ff_en, band, ratio, divrstb, oe, track, reg_rdata);
      unknown_outputs++;
    end
  end

  // track rises and falls with oe, so it is high exactly while locked
  int track_apart;
  always @(track or oe) begin
    #1;
    if (reset_done && track !== oe)
      track_apart++;
  end

  // Range flag, and the lock detector's own loss of lock as the sequencer
  // samples it; the detector is watched only when a case asks, to save events
  int  flag_rises;
  real flag_ns;
  int  detector_lols;
  bit  watch_detector;
  always @(posedge range_flag) begin
    flag_rises++;
    flag_ns = $realtime;
  end
  always begin
    wait (watch_detector);
    @(posedge refclk);
    if (u_logic.u_lockdet.lol) detector_lols++;
  end

  // First count: record vl at the first divider release
  real vl_first_count;
  bit  first_count_seen;
  always @(posedge divrstb) begin
    if (!first_count_seen && hold) begin
      first_count_seen = 1'b1;
      vl_first_count   = vl;
    end
  end

  // Seen during the case
  bit hold_released;
  bit oe_seen;
  bit state_check_seen;
  bit locked_dropped;
  always @(negedge hold) hold_released = 1'b1;

  // Phase of the first feedback edge after the divider restarts with hold released
  real first_edge_ns;
  bit  first_edge_pending;
  bit  first_edge_seen;
  always @(posedge divrstb) first_edge_pending = 1'b1;
  always @(posedge fbclk) begin
    if (first_edge_pending && !hold) begin
      first_edge_ns   = grid_error($realtime);
      first_edge_seen = 1'b1;
    end
    first_edge_pending = 1'b0;
  end

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Band nearest a target at vmid, from the model's table
  function automatic int nearest_band(input real target_hz);
    int best;
    best = 0;
    for (int code = 1; code < BAND_COUNT; code++)
      if (magnitude(band_mid_hz(code) - target_hz) < magnitude(band_mid_hz(best) - target_hz))
        best = code;
    return best;
  endfunction

  function automatic real ratio_n(input int code);
    return 4.0 * (code + 4);
  endfunction

  // Ring frequency against the band table, from the bench's trim and the die temperature
  function automatic real ring_scale();
    return (1.0 + trim) * temperature_scale(die_c);
  endfunction

  // Start the loop at one ratio
  task automatic start_loop(input int ratio_code, input int extra_ctrl = FF_ON);
    write_reg(RATIO, ratio_code);
    write_reg(CTRL, ENABLE | START | extra_ctrl);
  endtask

  // Lock and judge the result
  task automatic lock_and_check(input int ratio_code, input string tag, output bit locked);
    int  data;
    real target_hz;
    real t_start;
    int  fb_before;
    int  clk_before;
    int  nearest;
    target_hz = ratio_n(ratio_code) * 1e8;
    t_start   = $realtime;
    start_loop(ratio_code);
    wait_status(S_LOCKED, S_LOCKED, 80.0, locked);
    check({tag, " locks"}, locked);
    if (!locked) return;
    $display("INFO %s lock %0.2f us after start", tag, ($realtime - t_start) / 1000.0);

    // Divider restart: the first edge lands near its reference edge
    check({tag, " first feedback edge within 2 ns"},
          first_edge_seen && magnitude(first_edge_ns) < 2.0,
          $sformatf("%0.3f ns", first_edge_ns));

    // Band chosen at vmid
    read_reg(BAND, data);
    nearest = nearest_band(target_hz / ring_scale());
    check({tag, " band nearest the target at vmid, reaching it inside the window"},
          (data - nearest <= 1 && nearest - data <= 1)
          && band_fast_hz(data) * ring_scale() > target_hz && band_slow_hz(data) * ring_scale() < target_hz,
          $sformatf("band %0d (%0.3f GHz at vmid, nearest %0d)", data, band_mid_hz(data) * ring_scale() / 1e9,
                    nearest));
    read_reg(STATUS, data);
    check({tag, " no cal_fail or lol"}, (data & (S_CAL_FAIL | S_LOL)) == 0,
          $sformatf("status 0x%02x", 8'(data)));

    // Settled edges and the output clock over the next 2 us
    wait_us(2.0);
    fb_before    = fb_edges;
    clk_before   = clkout_edges;
    count_clkout = 1'b1;
    wait_us(2.0);
    count_clkout = 1'b0;
    check({tag, " fbclk counts 200 edges in 2 us"}, fb_edges - fb_before == 200,
          $sformatf("%0d", fb_edges - fb_before));
    check({tag, " clkout at N x 100 MHz"},
          magnitude(real'(clkout_edges - clk_before) - ratio_n(ratio_code) * 200.0) <= 1.0,
          $sformatf("%0d edges in 2 us", clkout_edges - clk_before));
    check({tag, " phase error under 50 ps"}, phase_error_ns < 0.05 && phase_error_ns > -0.05,
          $sformatf("%0.1f ps", phase_error_ns * 1000.0));
    check({tag, " vc inside the window"}, vc_average > VC_MIN_V && vc_average < VC_MAX_V,
          $sformatf("%0.4f V", vc_average));
    check({tag, " track high, range flag low"}, track && !range_flag,
          $sformatf("track %b, vt %0.4f V", track, vt));
  endtask

  // Expect a failed calibration
  task automatic expect_cal_fail(input int ratio_code, input int end_band, input bit attempt);
    int data;
    bit seen;
    start_loop(ratio_code);
    wait_status(S_CAL_FAIL, S_CAL_FAIL, 80.0, seen);
    check("cal_fail set", seen);
    read_reg(STATUS, data);
    check("not locked, in the fail state", (data & S_LOCKED) == 0 && (data >> 4) == STATE_FAIL,
          $sformatf("status 0x%02x", 8'(data)));
    read_reg(BAND, data);
    check("search ends at the end band", data == end_band, $sformatf("band %0d", data));
    check("hold released for one lock attempt", hold_released == attempt);
    check("oe never high", oe_rises == 0);
  endtask

  // Ring offset so that a band at the window edge misses the target by a share
  function automatic real trim_beyond(input int code, input real target_hz, input real share);
    return target_hz / ((1.0 + share) * band_fast_hz(code)) - 1.0;
  endfunction

  // Band at the end of the pump's headroom past either window edge, with vt at its preset
  function automatic real band_reach_hz(input int code, input bit fast);
    if (fast)
      return band_fast_hz(code) + (band_fast_hz(code) - band_mid_hz(code)) / (VMID_V - VC_MIN_V) * PUMP_REACH_V;
    return band_slow_hz(code) - (band_mid_hz(code) - band_slow_hz(code)) / (VC_MAX_V - VMID_V) * PUMP_REACH_V;
  endfunction

  // Ring speed-up from vt against its preset, as the ring model applies it
  function automatic real centring_scale();
    return 1.0 + KVT_HZ_PER_V / band_mid_hz(REF_BAND) * (vt - VT0_V);
  endfunction

  // Lock, then wait for a loss of lock after a disturbance
  task automatic expect_lol(input string tag, input real limit_us, output real lol_us);
    bit  seen;
    real t0;
    int  data;
    t0 = $realtime;
    wait_status(S_LOL, S_LOL, 10.0, seen);
    lol_us = ($realtime - t0) / 1000.0;
    check({tag, " loss of lock flagged"}, seen && lol_us <= limit_us,
          $sformatf("after %0.3f us, limit %0.1f us", lol_us, limit_us));
    read_reg(STATUS, data);
    check({tag, " no longer locked, oe low"}, (data & S_LOCKED) == 0 && !oe,
          $sformatf("status 0x%02x", 8'(data)));
  endtask

  // Cases
  task automatic run_case(input string name);
    bit  locked;
    bit  seen;
    int  data;
    int  code;
    real lol_us;
    real t0;
    real from_c;
    real to_c;
    real vt_gain;
    real vt_target;
    real vt_tracked;
    real vc_excursion;
    real centring;
    real ramp_us;
    real lost_c;
    bit  lost;
    string detail;

    if (name == "lock_n16") begin
      lock_and_check(0, "N=16", locked);
    end else if (name == "lock_n20") begin
      lock_and_check(1, "N=20", locked);
    end else if (name == "lock_n24") begin
      lock_and_check(2, "N=24", locked);
    end else if (name == "lock_n28") begin
      lock_and_check(3, "N=28", locked);
    end else if (name == "lock_n32") begin
      lock_and_check(4, "N=32", locked);
    end else if (name == "no_band_slow") begin
      // No band reaches the target, either side. The end band runs at half or twice the target
      // where the pump's headroom ends, whatever the span of the bank.
      trim = 3.2e9 / (2.0 * band_reach_hz(0, 1'b1)) - 1.0;
      expect_cal_fail(4, 0, 1'b1);
    end else if (name == "no_band_fast") begin
      trim = 2.0 * 1.6e9 / band_reach_hz(SLOWEST, 1'b0) - 1.0;
      expect_cal_fail(0, SLOWEST, 1'b1);
    end else if (name == "end_out_1pct") begin
      // Fastest band 1% short of the target where the pump's headroom ends. The pump still sinks
      // current 5 mV past the window edge, worth 0.45 to 0.75% of the ring, so a shortfall taken
      // at the edge leaves a slip only every few hundred cycles, and four clean windows can then
      // declare lock on a ring that cannot hold it.
      trim = 3.2e9 / (1.01 * band_reach_hz(0, 1'b1)) - 1.0;
      expect_cal_fail(4, 0, 1'b1);
    end else if (name == "end_out_3pct") begin
      // Fastest band 3% short at the window edge
      trim = trim_beyond(0, 3.2e9, 0.03);
      expect_cal_fail(4, 0, 1'b1);
    end else if (name == "end_in_3pct") begin
      // Target 3% inside the window of the fastest band: locks after the end-code attempt
      trim = trim_beyond(0, 3.2e9, -0.03);
      lock_and_check(4, "end band", locked);
      read_reg(BAND, data);
      check("locked in band 0", data == 0, $sformatf("band %0d", data));
    end else if (name == "end_in_slow") begin
      // The same at the slow end, the slowest band and N = 16
      trim = 1.6e9 / (1.03 * band_slow_hz(SLOWEST)) - 1.0;
      lock_and_check(0, "slow end band", locked);
      read_reg(BAND, data);
      check($sformatf("locked in band %0d", SLOWEST), data == SLOWEST, $sformatf("band %0d", data));

    end else if (name == "end_out_slow") begin
      // Slowest band 1% too fast where the pump's headroom past the slow edge ends
      trim = 1.6e9 * 1.01 / band_reach_hz(SLOWEST, 1'b0) - 1.0;
      expect_cal_fail(0, SLOWEST, 1'b1);

    end else if (name == "end_early_lol") begin
      // An early loss of lock after the end-code attempt fails calibration
      trim = trim_beyond(0, 3.2e9, -0.03);
      start_loop(4);
      wait_status(S_LOCKED, S_LOCKED, 80.0, locked);
      check("end band locks", locked);
      trim = trim_beyond(0, 3.2e9, 0.03);
      wait_status(S_CAL_FAIL, S_CAL_FAIL, 10.0, seen);
      check("cal_fail after the early loss", seen);
      read_reg(STATUS, data);
      check("fail state, lol flagged, oe low", (data >> 4) == STATE_FAIL && (data & S_LOL) != 0 && !oe,
            $sformatf("status 0x%02x", 8'(data)));
    end else if (name == "drift_1pct" || name == "drift_3pct") begin
      // Ring drifts to the window edge, then steps 1% or 3% beyond what the pump and vt reach.
      // The centring path moves the ring by no more than 0.25% a microsecond, so a cycle slips
      // long before vt can catch the step.
      lock_and_check(4, "N=32", locked);
      read_reg(BAND, code);

      // Let the lock outlive the early-loss window of an end-code attempt, 1024 reference cycles,
      // because at ss N = 32 needs band 0 and an early loss there fails calibration instead
      wait_us(4.0);

      // Drift from where vt has brought the ring
      centring = centring_scale();
      for (int step = 1; step <= 100; step++) begin
        trim = (3.2e9 / (0.995 * band_fast_hz(code) * centring) - 1.0) * step / 100.0;
        #30;
      end
      wait_us(1.0);
      read_reg(STATUS, data);
      check("still locked at the window edge", (data & (S_LOCKED | S_LOL)) == S_LOCKED,
            $sformatf("status 0x%02x, vc %0.4f V, vt %0.4f V", 8'(data), vc_average, vt));
      trim = 3.2e9 / ((name == "drift_1pct" ? 1.01 : 1.03) * band_reach_hz(code, 1'b1) * centring_scale()) - 1.0;
      expect_lol("drift", 2.0, lol_us);
      read_reg(STATUS, data);
      check("lost state", (data >> 4) == STATE_LOST, $sformatf("status 0x%02x", 8'(data)));
      $display("INFO window assertion fired %0d times before the loss of lock", window_errors);
      window_errors = 0;
    end else if (name == "slip_ahead" || name == "slip_behind") begin
      // One cycle slip each way
      lock_and_check(2, "N=24", locked);
      read_reg(STATUS, data);
      check("no loss of lock before the slip", (data & S_LOL) == 0);
      if (name == "slip_ahead") begin
        slip_ahead = 1'b1;
        #1 slip_ahead = 1'b0;
      end else begin
        slip_behind = 1'b1;
        #1 slip_behind = 1'b0;
      end
      expect_lol("slip", 0.5, lol_us);
    end else if (name == "slip_relock") begin
      // Auto-relock after a slip
      lock_and_check(2, "N=24", locked);
      write_reg(CTRL, ENABLE | FF_ON | AUTO_RELOCK);
      slip_behind = 1'b1;
      #1 slip_behind = 1'b0;
      expect_lol("slip", 0.5, lol_us);
      wait_status(S_LOCKED, S_LOCKED, 80.0, locked);
      check("relocks by itself", locked);
      read_reg(STATUS, data);
      check("lol stays sticky after relock", (data & S_LOL) != 0, $sformatf("status 0x%02x", 8'(data)));
      write_reg(STATUS, S_LOL);
      read_reg(STATUS, data);
      check("writing one clears lol", (data & S_LOL) == 0, $sformatf("status 0x%02x", 8'(data)));
    end else if (name == "ratio_refused") begin
      // Ratio codes 5 to 7 are refused
      write_reg(RATIO, 3);
      read_reg(RATIO, data);
      check("ratio 3 taken", data == 3, $sformatf("0x%02x", 8'(data)));
      for (int refused = 5; refused <= 7; refused++) begin
        write_reg(RATIO, refused);
        read_reg(RATIO, data);
        check($sformatf("ratio %0d refused and flagged", refused), data == 8'h83, $sformatf("0x%02x", 8'(data)));
      end
      write_reg(RATIO, 1);
      read_reg(RATIO, data);
      check("valid ratio clears the flag", data == 1, $sformatf("0x%02x", 8'(data)));
      write_reg(RATIO, 7);
      write_reg(CTRL, ENABLE | START | FF_ON);
      wait_status(S_LOCKED, S_LOCKED, 80.0, locked);
      check("locks at the last valid ratio", locked && ratio == 1, $sformatf("ratio pins %0d", ratio));
    end else if (name == "ff_toggle") begin
      // Feed-forward switched while locked
      lock_and_check(4, "N=32", locked);
      for (int pass = 0; pass < 2; pass++) begin
        state_check_seen = 1'b0;
        locked_dropped   = 1'b0;
        write_reg(CTRL, ENABLE | (pass == 0 ? 0 : FF_ON));
        t0 = $realtime;
        while ($realtime - t0 < 5000.0) begin
          @(posedge refclk);
          if (u_logic.u_seq.state_code == 4'(STATE_CHECK)) state_check_seen = 1'b1;
          if (!oe || !track) locked_dropped = 1'b1;
        end
        read_reg(STATUS, data);
        check($sformatf("ff_en %0d goes through the check", pass), state_check_seen && ff_en == (pass != 0));
        check($sformatf("ff_en %0d keeps lock", pass),
              !locked_dropped && (data & (S_LOCKED | S_LOL)) == S_LOCKED && (data >> 4) == STATE_LOCKED,
              $sformatf("status 0x%02x", 8'(data)));
      end
    end else if (name == "oe_before_lock") begin
      // oe low and clkout quiet through the search
      start_loop(1);
      seen = 1'b0;
      t0   = $realtime;
      while (!oe && $realtime - t0 < 80000.0) begin
        @(posedge refclk);
        if (u_logic.u_seq.state_code >= 4'd2 && u_logic.u_seq.state_code <= 4'd4) seen = 1'b1;
      end
      check("search ran with oe low", seen);
      check("no clkout edge before lock", oe_rises == 1 && clk_while_off == 0 && clkout_before_oe == 0,
            $sformatf("%0d edges", clkout_before_oe));
      wait_status(S_LOCKED, S_LOCKED, 1.0, locked);
      check("locked when oe rises", locked);
      count_clkout = 1'b1;
      wait_us(1.0);
      count_clkout = 1'b0;
      check("clkout runs after lock", clkout_edges > 1000, $sformatf("%0d edges", clkout_edges));
    end else if (name == "reset_search") begin
      // Reset in the middle of the band search, then a clean start
      start_loop(4);
      t0 = $realtime;
      while (u_logic.u_seq.state_code != 4'd2 && $realtime - t0 < 40000.0) @(posedge refclk);
      wait_us(3.0);
      @(negedge refclk);
      rst_n = 1'b0;
      repeat (3) @(posedge refclk);
      #1;
      check("outputs at reset values during reset",
            hold && !en && !oe && !divrstb && (^{ff_en, band, ratio, reg_rdata}) !== 1'bx,
            $sformatf("hold %b en %b oe %b divrstb %b", hold, en, oe, divrstb));
      @(negedge refclk);
      rst_n = 1'b1;
      lock_and_check(4, "after reset", locked);
    end else if (name == "cold_start" || name == "cold_start_high") begin
      // Cold start: vl0, vl and vc from 0 V, and from vc = 0.6 V
      lock_and_check(4, "cold", locked);
      check("vl settled at the first count", first_count_seen && magnitude(vl_first_count - VL_V) < 0.002,
            $sformatf("%0.4f V", vl_first_count));
    end else if (name == "band_override") begin
      // Band override skips the search
      code = nearest_band(2.4e9);
      write_reg(BAND, code);
      write_reg(RATIO, 2);
      write_reg(CTRL, ENABLE | START | FF_ON | OVERRIDE);
      wait_status(S_LOCKED, S_LOCKED, 40.0, locked);
      check("locks in the given band", locked && band == 7'(code), $sformatf("band %0d", band));

    end else if (name == "ramp_cold_hot" || name == "ramp_hot_cold") begin
      // Calibrate at one end of the die's range, then ramp to the other in 1 ms with the centring
      // path on. N = 28 lies inside the bank at both ends in every set: at ff and 105 C even the
      // slowest band runs above 2.4 GHz, and at ss and -40 C the fastest gives 3.27 GHz at vmid.
      // +ramp_us shortens the ramp where 1 ms of model time costs too much CPU; a faster ramp
      // leaves the centring path further behind, so it is the harder test.
      ramp_us = 1000.0;
      void'($value$plusargs("ramp_us=%f", ramp_us));
      from_c = (name == "ramp_cold_hot") ? -40.0 : 105.0;
      to_c   = (name == "ramp_cold_hot") ? 105.0 : -40.0;
      die_c  = from_c;
      lock_and_check(3, $sformatf("N=28 at %0.0f C", from_c), locked);
      if (locked) begin
        flag_rises   = 0;
        vc_excursion = 0.0;
        vt_tracked   = vt;
        lost         = 1'b0;
        for (int step = 1; step <= RAMP_STEPS; step++) begin
          #(ramp_us * 1000.0 / RAMP_STEPS);
          if (!oe && !lost) begin
            lost   = 1'b1;
            lost_c = die_c;
          end
          die_c = from_c + (to_c - from_c) * step / RAMP_STEPS;
          if (track) begin
            vt_tracked = vt;
            if (magnitude(vc_average - VMID_V) > vc_excursion) vc_excursion = magnitude(vc_average - VMID_V);
          end
        end
        read_reg(STATUS, data);
        detail = $sformatf("status 0x%02x", 8'(data));
        if (lost) detail = $sformatf("%s, lock lost at %0.1f C", detail, lost_c);
        check("lock held over the ramp, no loss of lock",
              (data & (S_LOCKED | S_LOL)) == S_LOCKED && (data >> 4) == STATE_LOCKED, detail);
        check("range flag never raised", flag_rises == 0,
              $sformatf("%0d times, first at %0.1f us", flag_rises, flag_ns / 1000.0));
        check("vt moved against the drift",
              (vt_tracked - VT0_V) * (temperature_scale(to_c) - temperature_scale(from_c)) < 0.0,
              $sformatf("vt %0.4f V, preset %0.4f V", vt_tracked, VT0_V));
        $display("INFO ramp %0.0f to %0.0f C in %0.0f us: ring drift %0.1f%%, vt %0.4f V, vc at most %0.1f mV from vmid",
                 from_c, to_c, ramp_us, 100.0 * (temperature_scale(to_c) / temperature_scale(from_c) - 1.0),
                 vt_tracked, vc_excursion * 1000.0);
      end

    end else if (name == "range_low" || name == "range_high") begin
      // vt is forced 10 mV past a flag threshold while the ring is trimmed by the opposite share, as
      // after a slow drift that the centring path followed; the loop stays locked, so only the flag
      // can end lock. The low end relocks by itself, the high end stops in the lost state.
      lock_and_check(2, "N=24", locked);
      if (locked) begin
        if (name == "range_low") write_reg(CTRL, ENABLE | FF_ON | AUTO_RELOCK);
        read_reg(BAND, code);
        wait_us(1.0);
        flag_rises     = 0;
        detector_lols  = 0;
        watch_detector = 1'b1;
        vt_gain   = KVT_HZ_PER_V / band_mid_hz(REF_BAND);
        vt_target = (name == "range_low") ? FLAG_LOW_V - 0.01 : FLAG_HIGH_V + 0.01;
        trim      = (1.0 + trim) * (1.0 + vt_gain * (vt - VT0_V)) / (1.0 + vt_gain * (vt_target - VT0_V)) - 1.0;
        vt_force  = vt_target;
        expect_lol("range end", 0.05, lol_us);
        watch_detector = 1'b0;
        check("range flag raised, no cycle slip before the loss of lock", flag_rises == 1 && detector_lols == 0,
              $sformatf("%0d flags, %0d slips", flag_rises, detector_lols));

        // Hold presets vt again, which clears the flag
        wait (hold == 1'b1);
        vt_force = -1.0;
        repeat (3) @(posedge refclk);
        check("track low, hold high, flag cleared by the preset", !track && hold && !range_flag && vt == VT0_V,
              $sformatf("track %b hold %b flag %b vt %0.4f V", track, hold, range_flag, vt));
        if (name == "range_low") begin
          wait_status(S_LOCKED, S_LOCKED, 80.0, locked);
          read_reg(BAND, data);
          check("new search relocks in a slower band", locked && data > code,
                $sformatf("band %0d, before %0d", data, code));
          read_reg(STATUS, data);
          check("lol sticky after the relock", (data & S_LOL) != 0, $sformatf("status 0x%02x", 8'(data)));
        end else begin
          wait_us(2.0);
          read_reg(STATUS, data);
          check("lost state without auto-relock, lol sticky", (data >> 4) == STATE_LOST && (data & S_LOL) != 0,
                $sformatf("status 0x%02x", 8'(data)));
        end
      end

    end else begin
      $display("unknown case %s", name);
      check("case exists", 1'b0);
    end
  endtask

  initial begin
    checks           = 0;
    failures         = 0;
    trim             = 0.0;
    slip_ahead       = 1'b0;
    slip_behind      = 1'b0;
    reg_wr           = 1'b0;
    reg_addr         = 2'(STATUS);
    reg_wdata        = 8'h00;
    rst_n            = 1'b0;
    reset_done       = 1'b0;
    fb_edges         = 0;
    phase_ok_edges   = 0;
    oe_early         = 0;
    oe_rises         = 0;
    clk_while_off    = 0;
    unknown_outputs  = 0;
    clkout_edges     = 0;
    count_clkout     = 1'b0;
    first_count_seen = 1'b0;
    hold_released    = 1'b0;
    die_c            = TEMP_C;
    flag_rises       = 0;
    detector_lols    = 0;
    track_apart      = 0;
    watch_detector   = 1'b0;
    if (!$value$plusargs("case=%s", case_name)) case_name = "lock_n32";
    if (PARAMS_SET < 0)
      $fatal(1, "+params= names no committed parameter set");
    if (BAND_COUNT != 1 << $bits(band))
      $fatal(1, "the parameter sets hold %0d bands but the band port has %0d bits", BAND_COUNT, $bits(band));
    $display("CASE %s starts on the %s set", case_name, params_name());

    // Reset
    repeat (3) @(posedge refclk);
    @(negedge refclk);
    rst_n = 1'b1;
    @(posedge refclk);
    reset_done = 1'b1;

    run_case(case_name);

    // Checks of every case
    check("model assertions", model_errors == 0 && window_errors == 0,
          $sformatf("%0d, %0d outside the window", model_errors, window_errors));
    check("oe only on a settled loop", oe_early == 0, $sformatf("%0d early", oe_early));
    check("clkout quiet while oe is low", clk_while_off == 0, $sformatf("%0d edges", clk_while_off));
    check("no unknown output after reset", unknown_outputs == 0, $sformatf("%0d cycles", unknown_outputs));
    check("track high exactly while oe is", track_apart == 0, $sformatf("%0d cycles apart", track_apart));

    $display("CASE %s checks=%0d failures=%0d time_us=%0.1f", case_name, checks, failures, $realtime / 1000.0);
    $finish;
  end

endmodule
