module bhira_multi_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       track,
    input  logic       cmp_a,
    input  logic       sq_in_a,
    input  logic       sq_out_a,
    input  logic       target_a,
    input  logic       cmp_b,
    input  logic       sq_in_b,
    input  logic       sq_out_b,
    input  logic       target_b,
    output logic [5:0] code_a,
    output logic [5:0] code_b,
    output logic       target_held_a,
    output logic       target_held_b,
    output logic       done_a,
    output logic       done_b,
    output logic       cal_error_a,
    output logic       cal_error_b,
    output logic       done,
    output logic       cal_error
);

  bhira_sar section_a (
      .clk(clk),
      .en(en),
      .cmp(cmp_a),
      .sq_in(sq_in_a),
      .sq_out(sq_out_a),
      .track(track),
      .code(code_a),
      .done(done_a),
      .cal_error(cal_error_a),
      .target(target_a),
      .target_held(target_held_a)
  );

  bhira_sar section_b (
      .clk(clk),
      .en(en),
      .cmp(cmp_b),
      .sq_in(sq_in_b),
      .sq_out(sq_out_b),
      .track(track),
      .code(code_b),
      .done(done_b),
      .cal_error(cal_error_b),
      .target(target_b),
      .target_held(target_held_b)
  );

  // the pair is done when both searches are, and in error when either is
  assign done      = done_a & done_b;
  assign cal_error = cal_error_a | cal_error_b;

endmodule
