`timescale 1ns / 1ps

module bhira_multi_sar_tb;

  localparam realtime PERIOD = 16us;
  localparam realtime LOW_TIME = 1us;
  localparam realtime FIRST_EDGE = 16us;
  localparam realtime SQUARER_HALF = 250ns;
  localparam realtime SETTLE = 15us;

  // no initial values, so that every variable starts at zero as in co-simulation
  logic       clk;
  logic       en;
  logic       track;
  logic       cmp_a;
  logic       sq_in_a;
  logic       sq_out_a;
  logic       target_a;
  logic       cmp_b;
  logic       sq_in_b;
  logic       sq_out_b;
  logic       target_b;
  logic [5:0] code_a;
  logic [5:0] code_b;
  logic       target_held_a;
  logic       target_held_b;
  logic       done_a;
  logic       done_b;
  logic       cal_error_a;
  logic       cal_error_b;
  logic       done;
  logic       cal_error;

  logic    input_a;
  logic    input_b;
  logic    tick_a;
  logic    tick_b;
  logic    detector_a;
  logic    detector_b;
  realtime signal_since;
  int      threshold_a;
  int      threshold_b;
  int      failures;
  realtime en_time;

  bhira_multi_sar dut (.*);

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

  // each section's squarers toggle while its detector runs and its input is present; b's input
  // squarer senses a's output, so both of b's squarers stop when the signal does
  assign detector_a = en && (!done_a || track);
  assign detector_b = en && (!done_b || track);

  initial begin
    #37ns;
    forever #(SQUARER_HALF) tick_a = ~tick_a;
  end

  initial begin
    #162ns;
    forever #(SQUARER_HALF) tick_b = ~tick_b;
  end

  always @(tick_a) begin
    sq_in_a  = (input_a && detector_a) ? ~sq_in_a : 1'b0;
    sq_out_a = (input_a && detector_a) ? ~sq_out_a : 1'b0;
  end

  always @(tick_b) begin
    sq_in_b  = (input_b && detector_b) ? ~sq_in_b : 1'b0;
    sq_out_b = (input_b && detector_b) ? ~sq_out_b : 1'b0;
  end

  // each comparator reads its own section's code against its own trip point, in the sense of its
  // held target, once its input has settled
  always @(negedge clk) begin
    if ($realtime - signal_since >= SETTLE) begin
      cmp_a <= (int'(code_a) > threshold_a) ^ target_held_a;
      cmp_b <= (int'(code_b) > threshold_b) ^ target_held_b;
    end else begin
      cmp_a <= 1'b0;
      cmp_b <= 1'b0;
    end
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f us: %s (codes %0d %0d, done %0b %0b %0b, cal_error %0b %0b %0b)", $realtime / 1us,
               what, code_a, code_b, done_a, done_b, done, cal_error_a, cal_error_b, cal_error);
    end
  endtask

  // reset, then a calibration of both sections with their own trip points and targets
  task automatic calibrate(input int trip_a, input int trip_b, input logic high_a, input logic high_b,
                           input logic present_b);
    en = 1'b0;
    target_a = high_a;
    target_b = high_b;
    threshold_a = trip_a;
    threshold_b = trip_b;
    input_a = 1'b1;
    input_b = present_b;
    @(posedge clk);
    #1;
    check(code_a == 6'd32 && code_b == 6'd32 && !done && !cal_error, "reset state");
    @(negedge clk);
    #100ns;
    en = 1'b1;
    en_time = $realtime;
    signal_since = $realtime;
    for (int count = 0; count < 20 && !done; count++) begin
      @(posedge clk);
      #1;
      check(done == (done_a && done_b), "done is not both sections done");
      check(cal_error == (cal_error_a || cal_error_b), "cal_error is not either section's");
      check(target_held_a == high_a && target_held_b == high_b, "a held target differs from its input");
    end
    check(done, "the pair never finished");
  endtask

  initial begin
    failures = 0;
    track = 1'b0;
    signal_since = 0;
    #(FIRST_EDGE / 2);

    // both sections with input, each to its own code and target
    calibrate(21, 47, 1'b0, 1'b0, 1'b1);
    check(code_a == 6'd21 && code_b == 6'd47 && !cal_error, "both at 90 degrees");
    calibrate(18, 21, 1'b1, 1'b0, 1'b1);
    check(code_a == 6'd18 && code_b == 6'd21 && !cal_error, "a at 60 and b at 90 degrees");

    // a section at a rail flags the pair, and the other keeps its code
    calibrate(40, 70, 1'b0, 1'b1, 1'b1);
    check(code_a == 6'd40 && cal_error_b && !cal_error_a && cal_error, "b at code 63");

    // b without input waits out its timeout, and the pair is done only then
    calibrate(30, 30, 1'b0, 1'b0, 1'b0);
    check(code_a == 6'd30 && !cal_error_a && cal_error_b && cal_error, "b without input");
    check($realtime - en_time > 140us, "the pair was done before b's timeout");

    $display("failures_multi = %0d", failures);
    $finish;
  end

endmodule
