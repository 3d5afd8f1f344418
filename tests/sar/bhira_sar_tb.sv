`timescale 1ns / 1ps

module bhira_sar_tb;

  localparam realtime PERIOD = 16us;
  localparam realtime LOW_TIME = 1us;
  localparam realtime FIRST_EDGE = 16us;
  localparam realtime DONE_LIMIT = 128us;

  // no initial values, so that every variable starts at zero as in co-simulation
  logic       clk;
  logic       en;
  logic       cmp;
  logic [5:0] code;
  logic       done;
  logic       cal_error;

  int      threshold;
  int      failures;
  realtime en_time;
  realtime done_time;

  bhira_sar dut (
      .clk(clk),
      .en(en),
      .cmp(cmp),
      .code(code),
      .done(done),
      .cal_error(cal_error)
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

  // comparator, decided while the clock is low
  always @(negedge clk) cmp <= (int'(code) > threshold);

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f us: %s (code %0d, done %0b, cal_error %0b)", $realtime / 1us, what, code, done,
               cal_error);
    end
  endtask

  function automatic int expected_code(input int limit);
    if (limit < 0) return 0;
    if (limit > 63) return 63;
    return limit;
  endfunction

  task automatic check_reset(input string where);
    check(code == 6'd32 && !done && !cal_error, {"reset state ", where});
  endtask

  task automatic raise_en();
    en = 1'b1;
    en_time = $realtime;
  endtask

  // wait for done, one clock edge at a time
  task automatic wait_done();
    realtime edge_time;
    done_time = -1.0;
    for (int count = 0; count < 10 && done_time < 0.0; count++) begin
      @(posedge clk);
      edge_time = $realtime;
      #1;
      if (done) done_time = edge_time;
    end
  endtask

  task automatic check_search(input int limit, input string what);
    int expected;
    logic [5:0] final_code;
    expected = expected_code(limit);
    wait_done();
    check(done_time >= 0.0, {what, ": done never rose"});
    if (done_time < 0.0) return;
    check(done_time - en_time <= DONE_LIMIT, {what, ": done later than 128 us after en"});
    check(done_time - en_time > DONE_LIMIT - PERIOD, {what, ": done earlier than the synchronizer allows"});
    check(int'(code) == expected, $sformatf("%s: final code, expected %0d", what, expected));
    check(cal_error == (expected == 0 || expected == 63), {what, ": cal_error"});

    // code held after done whatever the comparator says
    final_code = code;
    threshold = 63 - limit;
    repeat (3) begin
      @(posedge clk);
      #1;
      check(code == final_code && done, {what, ": code not held after done"});
    end
  endtask

  task automatic search(input int limit, input realtime phase);
    string what;
    what = $sformatf("threshold %0d", limit);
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

  initial begin
    failures = 0;
    threshold = 45;

    // en low from time zero without a falling edge, rising before the first clock edge
    #1us;
    check_reset("at time zero");
    #4us;
    raise_en();
    check_search(45, "en rising before the first clock edge");

    // every threshold, en rising at varied phases of the clock
    for (int limit = 0; limit <= 64; limit++) search(limit, 1us + (limit * 7 % 15) * 1us + 0.3us);

    // comparator stuck high, as with no input
    search(-1, 3us);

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

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
