module bhira_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    input  logic       sq_in,
    input  logic       sq_out,
    input  logic       track,
    output logic [5:0] code,
    output logic       done,
    output logic       cal_error,
    input  logic       target,
    output logic       target_held
);

  // every register is zero in the reset state, so the code is stored with
  // bit 5 inverted. A co-simulated model starts its registers at zero and
  // sees no reset edge, and then already holds the first trial.
  localparam logic [5:0] FIRST_TRIAL = 6'b100000;

  // periods without a decision after the en synchronizer; the last one ends
  // the search with cal_error
  localparam int WAIT_LIMIT = 8;
  localparam int WAIT_BITS = $clog2(WAIT_LIMIT);

  // tracking after done: agreeing decisions for one step, and decisions to wait
  // before the code above is tried again after a step down
  localparam int TRACK_AGREE = 4;
  localparam int AGREE_BITS = $clog2(TRACK_AGREE);
  localparam int PROBE_WAIT = 60;
  localparam int HOLDOFF_BITS = $clog2(PROBE_WAIT + 1);

  logic [1:0] enable_sync;
  logic       target_taken;
  logic       above;
  logic [5:0] code_stored;
  logic [2:0] step;
  logic [WAIT_BITS-1:0] waited;
  logic [5:0] trial;
  logic [5:0] decided;
  logic [5:0] next_code;
  logic       searching;
  logic       decide;
  logic       give_up;
  logic       last_step;
  logic       rail;

  logic [1:0] track_sync;
  logic       timed_out;
  logic       probing;
  logic       tracking;
  logic       restore;
  logic       follow;
  logic [AGREE_BITS-1:0] agreed;
  logic       agreed_above;
  logic       agreeing;
  logic       step_due;
  logic       step_down;
  logic       step_up;
  logic [HOLDOFF_BITS-1:0] holdoff;
  logic [5:0] tracked_code;

  logic request;
  logic in_seen;
  logic out_seen;
  logic in_sampled;
  logic out_sampled;
  logic matched;
  logic matched_before;
  logic active;
  logic active_before;

  // squarer domains, each edge copies the request
  always_ff @(posedge sq_in or negedge en) begin
    if (!en) in_seen <= 1'b0;
    else in_seen <= request;
  end

  always_ff @(posedge sq_out or negedge en) begin
    if (!en) out_seen <= 1'b0;
    else out_seen <= request;
  end

  // first synchronizer stage on the falling edge, which leaves the 1 us low
  // phase for a metastable copy to resolve before the rising edge reads it
  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      in_sampled  <= 1'b0;
      out_sampled <= 1'b0;
    end else begin
      in_sampled  <= in_seen;
      out_sampled <= out_seen;
    end
  end

  // a squarer that stopped keeps its copy, which then matches the request
  // in every other period, so a period is active only when the match follows
  // a match. The zero state matches but is not active.
  assign matched = (in_sampled == request) && (out_sampled == request);
  assign active  = matched && matched_before;

  // target, followed while the first en flop is low and frozen from the edge
  // that sets it until en falls. The copy is loaded on that same edge, so the
  // mux changes over between equal levels, and it needs no reset because the
  // mux passes the pin while the copy may be stale.
  always_ff @(posedge clk) begin
    if (!enable_sync[0]) target_taken <= target;
  end

  assign target_held = enable_sync[0] ? target_taken : target;

  // the 60 degree detector compares the xnor, so cmp high means the phase is
  // below the trip point there
  assign above = cmp ^ target_held;

  // decision
  always_comb begin
    trial     = FIRST_TRIAL >> step;
    decided   = above ? (code & ~trial) : code;
    next_code = decided | (trial >> 1);
    rail      = (next_code == 6'd0) || (next_code == 6'd63);
  end

  assign searching = enable_sync[1] && !done;
  assign decide    = searching && active && active_before;
  assign tracking  = done && !timed_out && track_sync[1];
  assign follow    = tracking && active && active_before;
  assign restore   = done && probing && !track_sync[1];
  assign give_up   = searching && !decide && (waited == WAIT_BITS'(WAIT_LIMIT - 1));
  assign last_step = trial[0];

  // tracking step, one lsb after TRACK_AGREE decisions of one sense; a code
  // stepped up is a probe until a decision below confirms it, and a probe left
  // when tracking stops goes back to the code below
  assign agreeing  = (agreed != '0) && (agreed_above == above);
  assign step_due  = agreeing && (agreed == AGREE_BITS'(TRACK_AGREE - 1));
  assign step_down = follow && step_due && above && (code != 6'd0);
  assign step_up   = follow && step_due && !above && (holdoff == '0) && (code != 6'd63);
  always_comb begin
    tracked_code = code;
    if (step_down || restore) tracked_code = code - 6'd1;
    else if (step_up) tracked_code = code + 6'd1;
  end

  // search registers, reset by en low and loaded again on every edge while low
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      enable_sync    <= 2'b00;
      request        <= 1'b0;
      matched_before <= 1'b0;
      active_before  <= 1'b0;
      code_stored    <= 6'd0;
      step           <= 3'd0;
      waited         <= '0;
      done           <= 1'b0;
      cal_error      <= 1'b0;
      track_sync     <= 2'b00;
      timed_out      <= 1'b0;
      probing        <= 1'b0;
      agreed         <= '0;
      agreed_above   <= 1'b0;
      holdoff        <= '0;
    end else begin
      enable_sync    <= {enable_sync[0], 1'b1};
      request        <= ~request;
      matched_before <= matched;
      active_before  <= active;
      track_sync     <= {track_sync[0], track};
      if (decide) begin
        code_stored <= next_code ^ FIRST_TRIAL;
        step        <= step + 3'd1;
        done        <= last_step;
        cal_error   <= last_step && rail;
        // the code above the landing read above the trip point
        holdoff     <= HOLDOFF_BITS'(PROBE_WAIT);
      end else if (follow) begin
        // at a rail the code holds and cal_error stays high until it leaves
        code_stored  <= tracked_code ^ FIRST_TRIAL;
        cal_error    <= (tracked_code == 6'd0) || (tracked_code == 6'd63);
        agreed       <= step_due ? '0 : (agreeing ? agreed + 1'b1 : AGREE_BITS'(1));
        agreed_above <= above;
        probing      <= step_up || (probing && above && !step_down);
        if (step_down) holdoff <= HOLDOFF_BITS'(PROBE_WAIT);
        else if (holdoff != '0) holdoff <= holdoff - 1'b1;
      end else if (restore) begin
        code_stored <= tracked_code ^ FIRST_TRIAL;
        cal_error   <= (tracked_code == 6'd0) || (tracked_code == 6'd63);
        probing     <= 1'b0;
        agreed      <= '0;
      end else if (give_up) begin
        done      <= 1'b1;
        cal_error <= 1'b1;
        timed_out <= 1'b1;
      end else if (searching) begin
        waited <= waited + 1'b1;
      end else begin
        agreed <= '0;
      end
    end
  end

  assign code = code_stored ^ FIRST_TRIAL;

endmodule
