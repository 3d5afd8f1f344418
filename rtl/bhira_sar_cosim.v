// d_cosim lists vector bits most significant first:
// inputs [track sq_out sq_in cmp en clk], outputs [cal_error done code5 .. code0]
module bhira_sar_cosim (
    input  wire [5:0] in,
    output wire [7:0] out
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
      .cal_error(out[7])
  );

endmodule
