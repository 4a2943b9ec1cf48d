module cal_sequence #(
  parameter logic [22:0] SEED = 23'h2A_5C3B
) (
  input  logic clk,
  input  logic rst_n,
  output logic cal
);

  // PRBS23, x^23 + x^18 + 1, Fibonacci form
  logic [22:0] state;

  always_ff @(posedge clk)
    if (!rst_n)
      state <= SEED;
    else
      state <= {state[21:0], state[22] ^ state[17]};

  assign cal = state[22];

endmodule
