module cancellation #(
  parameter int MATCH_DELAY = 2,
  parameter int CAL_LATENCY = 6
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [3:0]         v1_code,
  input  logic [3:0]         v2_code,
  input  logic               cal,
  input  logic [4:0]         dly,
  input  logic               lms_enable,
  input  logic [1:0]         lms_step,
  output logic signed [15:0] y
);

  `include "tap_table.svh"

  localparam int TAPS = 4;

  // codes as odd levels -15..15, in units of half a first-stage step
  logic signed [4:0] v1_level, v2_level;
  assign v1_level = 5'sd2 * $signed({1'b0, v1_code}) - 5'sd15;
  assign v2_level = 5'sd2 * $signed({1'b0, v2_code}) - 5'sd15;

  // D2: first-stage code delayed to the second stage's signal delay
  logic signed [4:0] v1_delay [MATCH_DELAY];
  logic signed [4:0] v2_delay [TAPS-1];
  logic signed [4:0] v2_history [TAPS];

  always_ff @(posedge clk)
    if (!rst_n) begin
      for (int i = 0; i < MATCH_DELAY; i++) v1_delay[i] <= 5'sd0;
      for (int k = 0; k < TAPS - 1; k++) v2_delay[k] <= 5'sd0;
    end else begin
      v1_delay[0] <= v1_level;
      for (int i = 1; i < MATCH_DELAY; i++) v1_delay[i] <= v1_delay[i-1];
      v2_delay[0] <= v2_level;
      for (int k = 1; k < TAPS - 1; k++) v2_delay[k] <= v2_delay[k-1];
    end

  assign v2_history[0] = v2_level;
  for (genvar k = 1; k < TAPS; k++) begin : history
    assign v2_history[k] = v2_delay[k-1];
  end

  // tap accumulators, Q2.30; the filter uses their top 19 bits (Q2.16)
  logic signed [32:0] tap_sum [TAPS];
  logic signed [18:0] tap [TAPS];
  logic signed [23:0] product [TAPS];

  for (genvar k = 0; k < TAPS; k++) begin : taps
    assign tap[k] = tap_sum[k][32:14];
    assign product[k] = tap[k] * v2_history[k];
  end

  // Y = D2 V1 - H2 V2, Q9.16 in level units
  logic signed [25:0] y_next, y_full, y_previous;
  assign y_next = (26'(v1_delay[MATCH_DELAY-1]) <<< 16)
                - 26'(product[0]) - 26'(product[1]) - 26'(product[2]) - 26'(product[3]);

  // output rounded to Q5.10 and clamped
  logic signed [19:0] y_rounded;
  assign y_rounded = 20'((y_next + 26'sd32) >>> 6);

  always_ff @(posedge clk)
    if (!rst_n) begin
      y_full     <= 26'sd0;
      y_previous <= 26'sd0;
      y          <= 16'sd0;
    end else begin
      y_full     <= y_next;
      y_previous <= y_full;
      if (y_rounded > 20'sd32767)
        y <= 16'sd32767;
      else if (y_rounded < -20'sd32768)
        y <= -16'sd32768;
      else
        y <= y_rounded[15:0];
    end

  // sign-data LMS on the correlation of the first difference of Y with the
  // cal sequence; the difference takes most of an in-band tone out of the
  // update noise and keeps the update matrix triangular
  logic signed [26:0] y_step;
  logic signed [16:0] y_step_q6;
  assign y_step    = 27'(y_full) - 27'(y_previous);
  assign y_step_q6 = 17'(y_step >>> 10);

  // cal as it entered each tap's product: CAL_LATENCY clocks from the cal pin
  // to this Y for tap 0, one more for each later tap
  localparam int CAL_DEPTH = CAL_LATENCY + TAPS - 1;
  logic [CAL_DEPTH-1:0] cal_history;

  always_ff @(posedge clk)
    if (!rst_n)
      cal_history <= '0;
    else
      cal_history <= {cal_history[CAL_DEPTH-2:0], cal};

  // step 2^-12, 2^-16, 2^-20 or 2^-24, exact in Q2.30
  logic signed [32:0] increment;
  assign increment = 33'(y_step_q6) <<< (5'd12 - {1'b0, lms_step, 2'b00});

  // cal = 1 raises every threshold, which lowers E1, so a tap that is too
  // large correlates positively with cal and is stepped down
  logic [75:0] start;
  assign start = start_taps(dly);

  always_ff @(posedge clk)
    if (!rst_n) begin
      for (int k = 0; k < TAPS; k++)
        tap_sum[k] <= 33'(signed'(start[19*k +: 19])) <<< 14;
    end else if (lms_enable) begin
      for (int k = 0; k < TAPS; k++)
        if (cal_history[CAL_LATENCY - 1 + k])
          tap_sum[k] <= tap_sum[k] - increment;
        else
          tap_sum[k] <= tap_sum[k] + increment;
    end

endmodule
