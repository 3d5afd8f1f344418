// d_cosim lists vector bits most significant first:
// inputs [target track sq_out sq_in cmp en clk], outputs [target_held cal_error done code5 .. code0]
module bhira_sar_cosim (
    input  wire [6:0] in,
    output wire [8:0] out
);

  bhira_sar sar (
      .clk(in[0]),
      .en(in[1]),
      .cmp(in[2]),
      .sq_in(in[3]),
      .sq_out(in[4]),
      .track(in[5]),
      .code(out[5:0]),
      .done(out[6]),
      .cal_error(out[7]),
      .target(in[6]),
      .target_held(out[8])
  );

endmodule
