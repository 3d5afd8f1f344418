// d_cosim lists vector bits most significant first:
// inputs [target_b sq_out_b sq_in_b cmp_b target_a sq_out_a sq_in_a cmp_a track en clk],
// outputs [cal_error done cal_error_b done_b cal_error_a done_a target_held_b target_held_a
//          code_b5 .. code_b0 code_a5 .. code_a0]
module bhira_multi_sar_cosim (
    input  wire [10:0] in,
    output wire [19:0] out
);

  bhira_multi_sar pair (
      .clk(in[0]),
      .en(in[1]),
      .track(in[2]),
      .cmp_a(in[3]),
      .sq_in_a(in[4]),
      .sq_out_a(in[5]),
      .target_a(in[6]),
      .cmp_b(in[7]),
      .sq_in_b(in[8]),
      .sq_out_b(in[9]),
      .target_b(in[10]),
      .code_a(out[5:0]),
      .code_b(out[11:6]),
      .target_held_a(out[12]),
      .target_held_b(out[13]),
      .done_a(out[14]),
      .cal_error_a(out[15]),
      .done_b(out[16]),
      .cal_error_b(out[17]),
      .done(out[18]),
      .cal_error(out[19])
  );

endmodule
