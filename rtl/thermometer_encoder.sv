module thermometer_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] q,
  output logic [3:0]  code
);

  // ones count: a bubble moves the code by at most its own size
  logic [3:0] count;

  assign count = 4'(q[0]) + 4'(q[1]) + 4'(q[2]) + 4'(q[3]) + 4'(q[4])
               + 4'(q[5]) + 4'(q[6]) + 4'(q[7]) + 4'(q[8]) + 4'(q[9])
               + 4'(q[10]) + 4'(q[11]) + 4'(q[12]) + 4'(q[13]) + 4'(q[14]);

  always_ff @(posedge clk)
    if (!rst_n)
      code <= 4'd0;
    else
      code <= count;

endmodule
