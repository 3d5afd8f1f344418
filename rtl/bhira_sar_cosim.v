// d_cosim lists vector bits most significant first:
// inputs [cmp en clk], outputs [cal_error done code5 .. code0]
module bhira_sar_cosim (
    input  wire [2:0] in,
    output wire [7:0] out
);

  bhira_sar sar (
      .clk(in[0]),
      .en(in[1]),
      .cmp(in[2]),
      .code(out[5:0]),
      .done(out[6]),
      .cal_error(out[7])
  );

endmodule
