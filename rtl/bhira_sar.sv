module bhira_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic       cal_error
);

  // every register is zero in the reset state, so the code is stored with
  // bit 5 inverted. A co-simulated model starts its registers at zero and
  // sees no reset edge, and then already holds the first trial.
  localparam logic [5:0] FIRST_TRIAL = 6'b100000;

  logic [1:0] enable_sync;
  logic [5:0] code_stored;
  logic [2:0] step;
  logic [5:0] trial;
  logic [5:0] decided;
  logic [5:0] next_code;
  logic       decide;
  logic       last_step;
  logic       rail;

  // decision
  always_comb begin
    trial     = FIRST_TRIAL >> step;
    decided   = cmp ? (code & ~trial) : code;
    next_code = decided | (trial >> 1);
    rail      = (next_code == 6'd0) || (next_code == 6'd63);
  end

  assign decide    = enable_sync[1] && !done;
  assign last_step = trial[0];

  // search registers, reset by en low and loaded again on every edge while low
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      enable_sync <= 2'b00;
      code_stored <= 6'd0;
      step        <= 3'd0;
      done        <= 1'b0;
      cal_error   <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], 1'b1};
      if (decide) begin
        code_stored <= next_code ^ FIRST_TRIAL;
        step        <= step + 3'd1;
        done        <= last_step;
        cal_error   <= last_step && rail;
      end
    end
  end

  assign code = code_stored ^ FIRST_TRIAL;

endmodule
