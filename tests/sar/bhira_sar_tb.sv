`timescale 1ns / 1ps

module bhira_sar_tb;

  localparam realtime PERIOD = 16us;
  localparam realtime LOW_TIME = 1us;
  localparam realtime FIRST_EDGE = 16us;
  localparam realtime DONE_LIMIT = 128us;

  // squarers at 2.000 MHz, offset from the clock grid and a quarter cycle apart
  localparam realtime SQUARER_HALF = 250ns;
  localparam realtime IN_OFFSET = 37ns;
  localparam realtime OUT_OFFSET = 162ns;

  // the filter must have seen the input this long before a strobe is valid
  localparam realtime SETTLE = 15us;

  localparam int WAIT_LIMIT = 8;
  localparam realtime TIMEOUT_DONE = (2 + WAIT_LIMIT) * PERIOD;
  localparam realtime WORST_DONE = (2 + WAIT_LIMIT - 1 + 6) * PERIOD;
  localparam realtime LATE_INPUT = 70us;

  localparam int TRACK_AGREE = 4;
  localparam int PROBE_WAIT = 60;

  // no initial values, so that every variable starts at zero as in co-simulation
  logic       clk;
  logic       en;
  logic       cmp;
  logic       sq_in;
  logic       sq_out;
  logic       track;
  logic       target;
  logic [5:0] code;
  logic       done;
  logic       cal_error;
  logic       target_held;

  // squarer and comparator model
  logic    input_in;
  logic    input_out;
  logic    idle_in;
  logic    idle_out;
  logic    idle_cmp;
  logic    alternate;
  logic    expected_target;
  logic    detector_on;
  logic    toggling_in;
  logic    toggling_out;
  logic    tick_in;
  logic    tick_out;
  logic    signal_on;
  realtime signal_since;

  int      threshold;
  int      partial_code;
  int      since_step;
  int      failures;
  realtime en_time;
  realtime done_time;

  bhira_sar dut (
      .clk(clk),
      .en(en),
      .cmp(cmp),
      .sq_in(sq_in),
      .sq_out(sq_out),
      .track(track),
      .code(code),
      .done(done),
      .cal_error(cal_error),
      .target(target),
      .target_held(target_held)
  );

  // clock, low for the last microsecond of each period
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD - LOW_TIME);
      clk = 1'b0;
      #(LOW_TIME);
    end
  end

  // squarers run while the detector is on, parked low otherwise, and rest
  // at their idle level when their input is missing
  assign detector_on  = en && (!done || track);
  assign toggling_in  = input_in && detector_on;
  assign toggling_out = input_out && detector_on;

  initial begin
    #(IN_OFFSET);
    forever #(SQUARER_HALF) tick_in = ~tick_in;
  end

  initial begin
    #(OUT_OFFSET);
    forever #(SQUARER_HALF) tick_out = ~tick_out;
  end

  always @(tick_in) sq_in = toggling_in ? ~sq_in : (detector_on && idle_in);
  always @(tick_out) sq_out = toggling_out ? ~sq_out : (detector_on && idle_out);

  assign signal_on = toggling_in && toggling_out;
  always @(posedge signal_on) signal_since = $realtime;

  // comparator, decided while the clock is low; without a settled input it
  // follows the idle XOR. The detector's sense is set by target_held, and at
  // 60 degrees it reads high below the trip point.
  always @(negedge clk) begin
    if (alternate) cmp <= !cmp;
    else if (signal_on && $realtime - signal_since >= SETTLE) cmp <= (int'(code) > threshold) ^ target_held;
    else cmp <= idle_cmp;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f us: %s (code %0d, done %0b, cal_error %0b, target_held %0b)", $realtime / 1us, what,
               code, done, cal_error, target_held);
    end
  endtask

  function automatic int expected_code(input int limit);
    if (limit < 0) return 0;
    if (limit > 63) return 63;
    return limit;
  endfunction

  task automatic check_reset(input string where);
    check(code == 6'd32 && !done && !cal_error, {"reset state ", where});
    check(target_held == target, {"target_held not following target in the reset state ", where});
  endtask

  task automatic check_target(input string what);
    check(target_held == expected_target, $sformatf("%s: target_held %0b, expected %0b", what, target_held,
                                                    expected_target));
  endtask

  task automatic raise_en();
    en = 1'b1;
    en_time = $realtime;
  endtask

  task automatic set_input(input logic present);
    input_in  = present;
    input_out = present;
  endtask

  // wait for done, one clock edge at a time
  task automatic wait_done();
    realtime edge_time;
    done_time = -1.0;
    for (int count = 0; count < 20 && done_time < 0.0; count++) begin
      @(posedge clk);
      edge_time = $realtime;
      #1;
      check_target("search");
      if (done) done_time = edge_time;
    end
  endtask

  // code held after done whatever the comparator says
  task automatic check_hold(input int limit, input string what);
    logic [5:0] final_code;
    final_code = code;
    threshold  = 63 - limit;
    idle_cmp   = !idle_cmp;
    repeat (3) begin
      @(posedge clk);
      #1;
      check(code == final_code && done, {what, ": code not held after done"});
    end
  endtask

  task automatic check_done_time(input realtime earliest, input realtime latest, input string what);
    check(done_time - en_time <= latest, $sformatf("%s: done later than %.0f us after en", what, latest / 1us));
    check(done_time - en_time > earliest, $sformatf("%s: done %.3f us after en, earlier than allowed", what,
                                                    (done_time - en_time) / 1us));
  endtask

  task automatic check_search_within(input int limit, input realtime earliest, input realtime latest,
                                     input string what);
    int expected;
    expected = expected_code(limit);
    wait_done();
    check(done_time >= 0.0, {what, ": done never rose"});
    if (done_time < 0.0) return;
    check_done_time(earliest, latest, what);
    check(int'(code) == expected, $sformatf("%s: final code, expected %0d", what, expected));
    check(cal_error == (expected == 0 || expected == 63), {what, ": cal_error"});
    check_target(what);
    check_hold(limit, what);
  endtask

  task automatic check_search(input int limit, input string what);
    check_search_within(limit, DONE_LIMIT - PERIOD, DONE_LIMIT, what);
  endtask

  // search given up for lack of activity, code held where it was
  task automatic check_timeout(input int held, input realtime earliest, input realtime latest, input string what);
    wait_done();
    check(done_time >= 0.0, {what, ": done never rose"});
    if (done_time < 0.0) return;
    check_done_time(earliest, latest, what);
    check(int'(code) == held, $sformatf("%s: code moved from %0d", what, held));
    check(cal_error, {what, ": cal_error low"});
    check_target(what);
    check_hold(held, what);
  endtask

  // no step while the input is missing
  task automatic check_waiting(input int edges, input string what);
    logic [5:0] held;
    held = code;
    repeat (edges) begin
      @(posedge clk);
      #1;
      check(code == held && !done, {what, ": code moved without activity"});
    end
  endtask

  task automatic search(input int limit, input realtime phase, input string what);
    en = 1'b0;
    #1;
    check_reset(what);
    @(posedge clk);
    #1;
    check_reset({what, " after an edge with en low"});
    threshold = limit;
    #(phase);
    raise_en();
    check_search(limit, what);
  endtask

  task automatic start(input int limit, input logic idle, input realtime phase);
    en = 1'b0;
    @(posedge clk);
    threshold = limit;
    idle_cmp  = idle;
    #(phase);
    raise_en();
  endtask

  // one edge at a time while tracking; every change is one lsb and comes
  // TRACK_AGREE edges or more after the one before
  task automatic track_edges(input int edges, input string what);
    logic [5:0] previous;
    repeat (edges) begin
      previous = code;
      @(posedge clk);
      #1;
      since_step++;
      if (code != previous) begin
        check(int'(code) - int'(previous) == 1 || int'(previous) - int'(code) == 1, {what, ": step of more than one lsb"});
        check(since_step >= TRACK_AGREE, {what, ": step before TRACK_AGREE decisions"});
        since_step = 0;
      end
      check_target(what);
    end
  endtask

  task automatic track_to(input int target, input int limit, input string what);
    for (int edges = 0; edges < limit && int'(code) != target; edges++) track_edges(1, what);
    check(int'(code) == target, $sformatf("%s: code %0d not reached within %0d edges", what, target, limit));
  endtask

  task automatic track_hold(input int edges, input string what);
    logic [5:0] held;
    held = code;
    repeat (edges) begin
      track_edges(1, what);
      check(code == held, $sformatf("%s: code moved from %0d", what, held));
    end
  endtask

  initial begin
    failures = 0;
    threshold = 45;
    set_input(1'b1);

    // en low from time zero without a falling edge, rising before the first clock edge
    #1us;
    check_reset("at time zero");
    #4us;
    raise_en();
    check_search(45, "en rising before the first clock edge");

    // every threshold, en rising at varied phases of the clock
    for (int limit = 0; limit <= 64; limit++)
      search(limit, 1us + (limit * 7 % 15) * 1us + 0.3us, $sformatf("threshold %0d", limit));

    // comparator stuck high with both squarers toggling
    search(-1, 3us, "threshold -1");

    // en pulsed low for 2 us inside a period, mid-search
    en = 1'b0;
    @(posedge clk);
    threshold = 20;
    #3us;
    raise_en();
    repeat (4) @(posedge clk);
    #5us;
    en = 1'b0;
    #1;
    check_reset("after en fell mid-search");
    #2us;
    threshold = 50;
    raise_en();
    check_search(50, "restart after en pulsed low inside a period");

    // en low across a clock edge, mid-search
    en = 1'b0;
    @(posedge clk);
    #2us;
    threshold = 9;
    raise_en();
    repeat (5) @(posedge clk);
    #14us;
    en = 1'b0;
    #1;
    check_reset("after en fell before an edge");
    #2us;
    check_reset("after an edge with en low");
    threshold = 58;
    raise_en();
    check_search(58, "restart after en low across an edge");

    // en falling after done
    #3us;
    en = 1'b0;
    #1;
    check_reset("after en fell after done");

    // input starting 70 us after en, idle comparator high and low
    for (int phase = 0; phase < 4; phase++) begin
      set_input(1'b0);
      start(45 - phase * 11, phase[0], 2.3us + phase * 4us);
      #(LATE_INPUT);
      check(code == 6'd32 && !done, $sformatf("late input, phase %0d: decided before the input", phase));
      set_input(1'b1);
      check_search_within(45 - phase * 11, LATE_INPUT + 6 * PERIOD, LATE_INPUT + 8 * PERIOD,
                          $sformatf("late input, phase %0d", phase));
    end

    // no activity at all, squarers resting low and high
    for (int level = 0; level < 2; level++) begin
      set_input(1'b0);
      idle_in  = level[0];
      idle_out = !level[0];
      start(45, 1'b1, 6.3us);
      check_timeout(32, TIMEOUT_DONE - PERIOD, TIMEOUT_DONE, $sformatf("no activity, idle level %0d", level));
    end
    idle_in  = 1'b0;
    idle_out = 1'b0;

    // one squarer toggling only
    for (int side = 0; side < 2; side++) begin
      input_in  = side[0];
      input_out = !side[0];
      start(45, 1'b1, 9.3us);
      check_timeout(32, TIMEOUT_DONE - PERIOD, TIMEOUT_DONE, $sformatf("only one squarer, side %0d", side));
    end

    // activity lost just after the fourth strobe, and back mid-period 24 us later
    set_input(1'b1);
    start(27, 1'b0, 4.3us);
    repeat (5) @(posedge clk);
    @(negedge clk);
    #200ns;
    set_input(1'b0);
    @(posedge clk);
    #1;
    check_waiting(2, "activity lost mid-search");
    #7.3us;
    set_input(1'b1);
    check_search_within(27, DONE_LIMIT + 2 * PERIOD, WORST_DONE, "activity lost mid-search and back");

    // activity lost for good just after the third strobe, code held at the partial code
    start(27, 1'b1, 4.3us);
    repeat (4) @(posedge clk);
    @(negedge clk);
    #200ns;
    set_input(1'b0);
    @(posedge clk);
    #1;
    partial_code = int'(code);
    check_timeout(partial_code, TIMEOUT_DONE + 2 * PERIOD, TIMEOUT_DONE + 3 * PERIOD, "activity lost for good");
    set_input(1'b1);

    // tracking: with track high the code follows a threshold that moves after done
    track = 1'b1;
    start(30, 1'b0, 3.3us);
    wait_done();
    check(int'(code) == 30 && done && !cal_error, "tracking: landing");
    since_step = 0;
    track_hold(8, "tracking, threshold unchanged");

    // phase above the trip point, one lsb down every TRACK_AGREE decisions
    threshold = 27;
    track_to(27, 3 * TRACK_AGREE + 2, "tracking down");
    track_hold(PROBE_WAIT - 8, "tracking, held off after a step down");

    // the code above is tried once the hold-off has run out, and left again
    track_to(28, 16, "tracking, probe");
    track_hold(TRACK_AGREE - 1, "tracking, probe");
    track_to(27, 2, "tracking, back from the probe");
    track_hold(PROBE_WAIT - 8, "tracking, held off after the probe");

    // phase below the trip point; only the first step up waits for the hold-off
    threshold = 31;
    track_to(28, 16, "tracking up, first step");
    track_to(31, 3 * TRACK_AGREE + 1, "tracking up");
    track_to(32, TRACK_AGREE + 1, "tracking up, probe");
    track_to(31, TRACK_AGREE + 1, "tracking up, back from the probe");
    track_hold(PROBE_WAIT - 8, "tracking up, held off");

    // decisions that disagree step nothing
    threshold = 20;
    alternate = 1'b1;
    track_hold(6 * TRACK_AGREE, "tracking, comparator alternating");
    alternate = 1'b0;

    // track low stops the detector and holds the code
    track = 1'b0;
    track_hold(4 * TRACK_AGREE, "track low");
    check(!toggling_in && !toggling_out, "track low: squarers still running");

    // track raised again after done
    track = 1'b1;
    track_to(20, 11 * TRACK_AGREE + 6, "track raised after done");

    // input lost while tracking, no step until it is back
    threshold = 17;
    set_input(1'b0);
    track_hold(4 * TRACK_AGREE, "tracking, input lost");
    set_input(1'b1);
    track_to(17, 3 * TRACK_AGREE + 6, "tracking, input back");

    // at a rail the code holds with cal_error high, and tracking goes on
    threshold = -3;
    track_to(0, 17 * TRACK_AGREE + 2, "tracking to the lower rail");
    check(done && cal_error, "tracking to the lower rail: cal_error low");
    track_hold(3 * TRACK_AGREE, "tracking, at the lower rail");
    threshold = 3;
    track_to(1, PROBE_WAIT + TRACK_AGREE + 2, "tracking, off the lower rail");
    check(done && !cal_error, "tracking, off the lower rail: cal_error high");
    track_to(3, 2 * TRACK_AGREE + 1, "tracking, off the lower rail");
    en = 1'b0;
    #1;
    check_reset("after en fell while tracking");

    start(60, 1'b0, 5.3us);
    wait_done();
    check(int'(code) == 60 && done && !cal_error, "tracking: landing at 60");
    since_step = 0;
    threshold = 70;
    track_to(63, PROBE_WAIT + 3 * TRACK_AGREE + 6, "tracking to the upper rail");
    check(done && cal_error, "tracking to the upper rail: cal_error low");
    track_hold(3 * TRACK_AGREE, "tracking, at the upper rail");
    threshold = 58;
    track_to(62, TRACK_AGREE + 1, "tracking, off the upper rail");
    check(done && !cal_error, "tracking, off the upper rail: cal_error high");
    track_to(58, 4 * TRACK_AGREE + 1, "tracking, off the upper rail");

    // track lowered during a probe, the code goes back to the one below
    track_to(59, PROBE_WAIT + TRACK_AGREE + 2, "tracking, probe before track falls");
    track_edges(1, "tracking, probe before track falls");
    track = 1'b0;
    track_to(58, 3, "probe left when track fell");
    track_hold(3 * TRACK_AGREE, "probe left when track fell");

    // a search that timed out is not tracked once the input comes
    set_input(1'b0);
    track = 1'b1;
    start(45, 1'b1, 6.3us);
    check_timeout(32, TIMEOUT_DONE - PERIOD, TIMEOUT_DONE, "timed out with track high");
    set_input(1'b1);
    threshold = 20;
    since_step = 0;
    track_hold(PROBE_WAIT + 2 * TRACK_AGREE, "timed out with track high, input back");
    check(cal_error, "timed out with track high, input back: cal_error low");
    track = 1'b0;

    // target high: every threshold with the comparator inverted
    target = 1'b1;
    expected_target = 1'b1;
    for (int limit = 0; limit <= 64; limit++)
      search(limit, 1.5us + (limit * 5 % 15) * 1us, $sformatf("target high, threshold %0d", limit));

    // comparator stuck low with both squarers toggling
    search(-1, 3us, "target high, threshold -1");

    // target high, tracking
    track = 1'b1;
    start(30, 1'b1, 3.3us);
    wait_done();
    check(int'(code) == 30 && done && !cal_error, "target high, tracking: landing");
    since_step = 0;
    track_hold(8, "target high, tracking, threshold unchanged");
    threshold = 27;
    track_to(27, 3 * TRACK_AGREE + 2, "target high, tracking down");
    track_hold(PROBE_WAIT - 8, "target high, held off after a step down");
    track_to(28, 16, "target high, probe");
    track_hold(TRACK_AGREE - 1, "target high, probe");
    track_to(27, 2, "target high, back from the probe");

    // target lowered after done; tracking keeps the sense of its calibration
    target = 1'b0;
    track_hold(PROBE_WAIT - 8, "target lowered while tracking, held off");
    threshold = 31;
    track_to(28, 16, "target lowered while tracking, first step up");
    track_to(31, 3 * TRACK_AGREE + 1, "target lowered while tracking, up");
    threshold = -3;
    track_to(0, 32 * TRACK_AGREE + 2, "target lowered while tracking, to the lower rail");
    check(done && cal_error, "target lowered while tracking, at the lower rail: cal_error low");
    track = 1'b0;

    // target raised mid-search; the search keeps its sense and the next one takes the new target
    expected_target = 1'b0;
    start(41, 1'b0, 2.3us);
    repeat (4) @(posedge clk);
    #3us;
    target = 1'b1;
    #1;
    check_target("target raised mid-search");
    check_search(41, "target raised mid-search");
    expected_target = 1'b1;
    search(22, 4.3us, "target raised, next calibration");

    // target lowered mid-search
    start(50, 1'b1, 5.3us);
    repeat (3) @(posedge clk);
    #7us;
    target = 1'b0;
    #1;
    check_target("target lowered mid-search");
    check_search(50, "target lowered mid-search");
    expected_target = 1'b0;
    search(13, 6.3us, "target lowered, next calibration");

    // target_held follows the pin while en is low, across clock edges too
    en = 1'b0;
    @(posedge clk);
    for (int toggle = 0; toggle < 6; toggle++) begin
      #3us;
      target = !target;
      #1;
      check(target_held == target, $sformatf("en low, toggle %0d: target_held not following target", toggle));
    end
    @(posedge clk);
    #1;
    check(target_held == target, "en low, after an edge: target_held not following target");

    // and after en rises until the first clock edge, then it is frozen
    threshold = 35;
    #2us;
    raise_en();
    #1us;
    target = !target;
    #1;
    check(target_held == target, "en high before the first edge: target_held not following target");
    expected_target = target;
    @(posedge clk);
    #2us;
    target = !target;
    #1;
    check_target("target toggled after the first edge with en high");
    check_search(35, "target toggled after the first edge with en high");
    en = 1'b0;
    #1;
    check(target_held == target, "en fell after done: target_held not following target");

    // target raised after done with track high: tracking keeps the 90 degree sense and the code stays
    target = 1'b0;
    expected_target = 1'b0;
    track = 1'b1;
    start(30, 1'b0, 3.3us);
    wait_done();
    check(int'(code) == 30 && done && !cal_error, "target raised after done, tracking: landing");
    since_step = 0;
    target = 1'b1;
    repeat (2 * PROBE_WAIT) begin
      track_edges(1, "target raised after done, tracking");
      check(int'(code) == 30 || int'(code) == 31, "target raised after done, tracking: code walked from 30");
    end
    check(!cal_error, "target raised after done, tracking: cal_error high");

    // target lowered after done with track high, at 60 degrees
    track = 1'b0;
    expected_target = 1'b1;
    search(30, 3.3us, "target raised, next calibration from tracking");
    threshold = 30;
    track = 1'b1;
    target = 1'b0;
    since_step = 0;
    repeat (2 * PROBE_WAIT) begin
      track_edges(1, "target lowered after done, tracking at 30");
      check(int'(code) == 30 || int'(code) == 31, "target lowered after done, tracking at 30: code walked from 30");
    end
    check(!cal_error, "target lowered after done, tracking at 30: cal_error high");
    track = 1'b0;
    expected_target = 1'b0;
    search(30, 5.3us, "target lowered, next calibration from tracking");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
