module cancellation #(
  parameter int MATCH_DELAY = 2,
  parameter int STAGE_LATENCY = 3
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
  end

  // Y = D2 V1 - H2 V2, Q9.16 in level units; products are registered ahead
  // of the sum, and rounding and the LMS difference each take a stage more
  logic signed [4:0]  v1_term;
  logic signed [25:0] y_full, y_previous;
  logic signed [16:0] y_step;

  always_ff @(posedge clk)
    if (!rst_n) begin
      v1_term <= 5'sd0;
      for (int k = 0; k < TAPS; k++) product[k] <= 24'sd0;
      y_full     <= 26'sd0;
      y_previous <= 26'sd0;
      y_step     <= 17'sd0;
    end else begin
      v1_term <= v1_delay[MATCH_DELAY-1];
      for (int k = 0; k < TAPS; k++) product[k] <= tap[k] * v2_history[k];
      y_full <= (26'(v1_term) <<< 16)
              - 26'(product[0]) - 26'(product[1]) - 26'(product[2]) - 26'(product[3]);
      y_previous <= y_full;
      y_step <= 17'((27'(y_full) - 27'(y_previous)) >>> 10);
    end

  // output rounded to Q5.10 and clamped
  logic signed [19:0] y_rounded;
  assign y_rounded = 20'((y_full + 26'sd32) >>> 6);

  always_ff @(posedge clk)
    if (!rst_n)
      y <= 16'sd0;
    else if (y_rounded > 20'sd32767)
      y <= 16'sd32767;
    else if (y_rounded < -20'sd32768)
      y <= -16'sd32768;
    else
      y <= y_rounded[15:0];

  // sign-data LMS on the correlation of the first difference of Y with the
  // cal sequence; the difference takes most of an in-band tone out of the
  // update noise and keeps the update matrix triangular.
  // The cal bit that entered tap k's product: STAGE_LATENCY clocks from the
  // cal pin to the encoder register for the decision it shifted, MATCH_DELAY
  // and k more to that tap's V2, and PIPELINE from there to the difference
  localparam int PIPELINE = 3;
  localparam int CAL_TAP0 = STAGE_LATENCY + MATCH_DELAY + PIPELINE - 1;
  localparam int CAL_DEPTH = CAL_TAP0 + TAPS;
  logic [CAL_DEPTH-1:0] cal_history;

  always_ff @(posedge clk)
    if (!rst_n)
      cal_history <= '0;
    else
      cal_history <= {cal_history[CAL_DEPTH-2:0], cal};

  // step 2^-12, 2^-16, 2^-20 or 2^-24, exact in Q2.30
  logic signed [32:0] increment;
  assign increment = 33'(y_step) <<< (5'd12 - {1'b0, lms_step, 2'b00});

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
        tap_sum[k] <= tap_sum[k] + (increment ^ {33{cal_history[CAL_TAP0 + k]}})
                      + 33'(cal_history[CAL_TAP0 + k]);
    end

endmodule
