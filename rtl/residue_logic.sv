module residue_logic (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [14:0]        q,
  input  logic [3:0]         v2,
  input  logic [4:0]         dly,
  input  logic               lms_enable,
  input  logic [1:0]         lms_step,
  output logic               cal,
  output logic [3:0]         v1,
  output logic signed [15:0] y
);

  logic [3:0] v2_code;

  always_ff @(posedge clk)
    if (!rst_n)
      v2_code <= 4'd0;
    else
      v2_code <= v2;

  thermometer_encoder encoder (
    .clk   (clk),
    .rst_n (rst_n),
    .q     (q),
    .code  (v1)
  );

  cal_sequence generator (
    .clk   (clk),
    .rst_n (rst_n),
    .cal   (cal)
  );

  cancellation filter (
    .clk        (clk),
    .rst_n      (rst_n),
    .v1_code    (v1),
    .v2_code    (v2_code),
    .cal        (cal),
    .dly        (dly),
    .lms_enable (lms_enable),
    .lms_step   (lms_step),
    .y          (y)
  );

endmodule
