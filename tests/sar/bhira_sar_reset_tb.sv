`timescale 1ns / 1ps

module bhira_sar_reset_tb;

  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       cmp = 1'b0;
  logic       sq_in = 1'b0;
  logic       sq_out = 1'b0;
  logic       running = 1'b1;
  logic       track = 1'b1;
  logic       target = 1'b1;
  logic [5:0] code;
  logic       done;
  logic       cal_error;
  logic       target_held;

  int unknowns = 0;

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

  always begin
    #15us clk = 1'b1;
    #1us clk = 1'b0;
  end

  // squarers at 2.000 MHz, a quarter cycle apart, parked low when stopped
  always begin
    #250ns sq_in = running && !sq_in;
  end

  initial begin
    #125ns;
    forever #250ns sq_out = running && !sq_out;
  end

  task automatic count_unknowns();
    logic [8:0] outputs;
    outputs = {target_held, cal_error, done, code};
    for (int i = 0; i < 9; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
  endtask

  // registers are unknown until en falls
  initial begin
    #20us en = 1'b0;
    #1 count_unknowns();

    repeat (2) begin
      @(posedge clk);
      #1 count_unknowns();
    end

    // a whole search after reset and tracking after it, comparator alternating
    en = 1'b1;
    repeat (16) begin
      @(negedge clk) cmp = ~cmp;
      @(posedge clk);
      #1 count_unknowns();
    end

    // a search without activity, to the timeout, at the other target
    en = 1'b0;
    running = 1'b0;
    target = 1'b0;
    @(posedge clk);
    #1 count_unknowns();
    en = 1'b1;
    repeat (12) begin
      @(posedge clk);
      #1 count_unknowns();
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
